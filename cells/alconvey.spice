* alconvey: CCII- current conveyor, core with bias, test loads and mode decoder

* X and XS meet only here, at the pin (Kelvin joint).
* SPICE folds case, so the internal enable is called enable, not en.
.subckt alconvey VDD VSS Y X Z IREF EN TM0 TM1 VTREF
Xbias VDD VSS IREF enable enb vbn vbp vbpc vbnc ccii_bias
Xmode VDD VSS EN TM0 TM1 enable enb sw_x sw_xb sw_z sw_zb ccii_mode
Xpulldown VDD VSS TM0 TM1 ccii_pulldown
Xcore VDD VSS Y X X Z vbn vbp vbpc vbnc enable enb ccii_core
Xtestsw VDD VSS X Z VTREF sw_x sw_xb sw_z sw_zb ccii_testsw
.ends alconvey
