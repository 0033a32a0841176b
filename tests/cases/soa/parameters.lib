*******************************************************************************
* Low Voltage (lv) MOS Transistors
* Maximum drain-source voltage:         1.5
*******************************************************************************

.model case_lv_nmos psp103va             type          =  +1
+ level         =  103.60                      tr            =  27.0
+ vfbo          = '-0.94312*sg13g2_lv_nmos_vfbo'
+ SWSOA = 'SWSOA'
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6

.model case_lv_nmos_rf pspnqs103va       type          =  +1
+ level         =  103.60
+ VGS_MAX = 1.55 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6

*******************************************************************************
* Low Voltage (lv) MOS Transistors
* Maximum drain-source voltage:         1.4
*******************************************************************************

.model case_lv_pmos psp103va             type          =  -1
+ level         =  103.60
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.7 VSB_MAX = 1.6
