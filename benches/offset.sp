Benga output offset with shorted inputs, high range
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/benga_ota.spice
.include ../build/xschem/benga_bias.spice
.include ../build/xschem/benga_vcm.spice
.include ../build/xschem/benga_bank.spice
.include ../spice/benga.spice
.param vdd=1.2

* SUPPLIES
VDD vdd 0 {vdd}
VDIG dvdd 0 {vdd}

* DIGITAL PINS
VON pinon 0 {vdd}
VOFF pinoff 0 0
XDRST rst_n pinon dvdd 0 sg13g2_buf_1
XDEN en pinon dvdd 0 sg13g2_buf_1
XDRNG range_lo pinoff dvdd 0 sg13g2_buf_1

* INPUTS SHORTED TO VCM, 1 kOhm per side
RSP vcm inp 1k
RSN vcm inn 1k

* DEVICE UNDER TEST
XDUT vdd 0 inp inn outp outn vcm en range_lo rst_n benga
CLP outp 0 0.2p
CLN outn 0 0.2p

.control
op
let vos = 1000 * (v(outp) - v(outn))
echo "vos_mv = $&vos"
.endc
.end
