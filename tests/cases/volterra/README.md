# Cases of the Volterra model

`half_step_grid.txt` is the MP sweep that benches/volterra.sch wrote at the
typical corner for the set mn2_plus on the sizes of the sizing study. Its
gate axis lies on odd half-steps of the 2.5 mV grid (0.32875 V to
0.37875 V), where counting the points by rounding v / step folded pairs
together and gave 19 values instead of 21.
