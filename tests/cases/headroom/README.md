# Cases of the headroom reader

`slow/oppoint_headroom.txt` is the file that benches/studies/operating_point.spice
wrote at the slow corner on the schematic (run of `make study-operating-point`
on the sizes of the Volterra study, before the sizing study). The tests write
their other inputs from it, with one value changed at a time.
