* run deck of a small view, not simulated by the tests
.include cells.spice
xdut RFP RFN LOP LON IBCG IBCS IFP IFN VCM VDD 0 hk_downconverter
.end
