.subckt benga_ota vdd vss inp inn outp outn senp senn vcm ibias on
NOTA inp inn outp outn senp senn vcm benga_ota_model

* The bias output has no transistor to feed here, so a high resistor keeps its
* node defined.
RBIAS ibias vdd 1g

* One corner's parameters come from the including deck as .param ota_NAME.
.model benga_ota_model benga_ota_va gm={ota_gm} cubic={ota_cubic}
+ quintic={ota_quintic} knee={ota_knee} sharpness={ota_sharpness} beyond={ota_beyond}
+ tau={ota_tau} gout={ota_gout} gcm={ota_gcm} icm={ota_icm} cin={ota_cin} cout={ota_cout}
.ends
