Benga differential supply rejection, high range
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
* The ripple is on vdd alone, which feeds the transconductors, bias, vcm and
* benga_ctrl. The pin drivers stand for the microcontroller's logic, which runs
* from its own digital rail, so dvdd stays quiet.
VDD vdd 0 dc {vdd} ac 1
VDIG dvdd 0 {vdd}

* DIGITAL PINS
VON pinon 0 {vdd}
VOFF pinoff 0 0
XDRST rst_n pinon dvdd 0 sg13g2_buf_1
XDEN en pinon dvdd 0 sg13g2_buf_1
XDRNG range_lo pinoff dvdd 0 sg13g2_buf_1

* INPUTS AT VCM, 1 kOhm per side
RSP vcm inp 1k
RSN vcm inn 1k

* DEVICE UNDER TEST
XDUT vdd 0 inp inn outp outn vcm en range_lo rst_n benga
CLP outp 0 0.2p
CLN outn 0 0.2p

* STARTING POINT
* Both filter nodes start at vcm. Without this the extracted filter can miss
* its operating point, and ngspice's transient fallback then settles with
* node A near ground, a state that the filter leaves again within 40 us.
.nodeset v(xdut.node_ap)={0.375*vdd} v(xdut.node_an)={0.375*vdd} v(outp)={0.375*vdd} v(outn)={0.375*vdd}

.control
save v(vdd) v(outp) v(outn)
ac dec 40 1k 10meg
let ripple = v(vdd)
let dout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata psrr.dat ripple dout
.endc
.end
