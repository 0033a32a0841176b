* soa case bench of the frontend
xdut RFP RFN LO2 IBCG IBCS IFP IFN VCM VDD VDDLO 0 hk_frontend
VDD1 VDD 0 pwl(0 0 {tramp} {vdd})
VDDLO1 VDDLO 0 pwl(0 0 {tramp} {vdd})
VLO2 LO2 0 pulse(0 {vdd} 0 20p 20p {0.5/(2*flo)-20p} {1/(2*flo)})
RS SRC PORT 50 m=1
xbalun PORT RFP RFN 0 balun
.param frf=6e8 tramp=100n flo={frf-20e6}

.subckt balun P RFP RFN CT
E1 ep CT P CT 0.70710678
V1 ep RFP 0
.ends
.end
