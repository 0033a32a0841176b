* ------------------------------------------------------------------------------
* port_tones.cir    sine tones at flo, frf and LO harmonics on PORT
* ------------------------------------------------------------------------------
.param a_dc=0 a_lo=0 a_rf=0 a_lo2=0 a_lo3=0 phase_lo=0 phase_rf=0
V0   PORT n1 {a_dc}
VLO  n1   n2 sin(0 {a_lo} {flo} 0 0 {phase_lo})
VRF  n2   n3 sin(0 {a_rf} {frf} 0 0 {phase_rf})
VLO2 n3   n4 sin(0 {a_lo2} {2*flo} 0 0 40)
VLO3 n4   0  sin(0 {a_lo3} {3*flo} 0 0 70)
