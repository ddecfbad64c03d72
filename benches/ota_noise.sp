Benga transconductor input-referred noise density
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/benga_ota.spice
.include ../build/xschem/benga_bias.spice
.include ../build/xschem/benga_vcm.spice
.param vdd=1.2

* ngspice runs .noise on its sparse solver only, not on KLU
.option sparse

* SUPPLIES
VDD vdd 0 {vdd}
VDIG dvdd 0 {vdd}

* ENABLE THROUGH KIT CELLS
VON pinon 0 {vdd}
XDON on pinon dvdd 0 sg13g2_buf_1
XDOFF on_n pinon dvdd 0 sg13g2_inv_1

* BIAS AND REFERENCE
XBIAS vdd 0 on on_n ib vdd vdd vdd benga_bias
XVCM vdd 0 on on_n vcm benga_vcm

* INPUT, 1 kOhm per side
VID vid 0 dc 0 ac 1
ESP sp vcm vid 0 0.5
ESN sn vcm vid 0 -0.5
RSP sp inp 1k
RSN sn inn 1k

* OUTPUTS HELD AT VCM, SHORT-CIRCUIT CURRENT READ AS A VOLTAGE
EHOLD hold 0 vcm 0 1
VOP outp hold 0
VON2 outn hold 0
HP np 0 VOP 1
HN nn 0 VON2 1
XDUT vdd 0 inp inn outp outn outp outn vcm ib on benga_ota

.control
noise v(np,nn) vid dec 10 100 10meg
setplot noise1
let vn_nv = 1e9 * inoise_spectrum
let vn_1k_nv = vn_nv[10]
let vn_10k_nv = vn_nv[20]
let vn_100k_nv = vn_nv[30]
let vn_1meg_nv = vn_nv[40]
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_10k_nv = $&vn_10k_nv"
echo "vn_100k_nv = $&vn_100k_nv"
echo "vn_1meg_nv = $&vn_1meg_nv"
.endc
.end
