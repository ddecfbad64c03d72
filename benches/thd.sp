Benga distortion and supply power at full scale, high range
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/benga_ota.spice
.include ../build/xschem/benga_bias.spice
.include ../build/xschem/benga_vcm.spice
.include ../build/xschem/benga_bank.spice
.include ../spice/benga.spice
.param vdd=1.2
.param vcm_shift=0

* SUPPLIES
VDD vdd 0 {vdd}
VDIG dvdd 0 {vdd}

* DIGITAL PINS
VON pinon 0 {vdd}
VOFF pinoff 0 0
XDRST rst_n pinon dvdd 0 sg13g2_buf_1
XDEN en pinon dvdd 0 sg13g2_buf_1
XDRNG range_lo pinoff dvdd 0 sg13g2_buf_1

* SOURCE, 10 kHz, 400 mVpp differential from 20 us, 1 kOhm per side
* vcm_shift moves the source common mode off vcm for the headroom runs
VSHIFT vcms vcm {vcm_shift}
VSIG sig 0 sin(0 0.2 10k 20u)
ESP sp vcms sig 0 0.5
ESN sn vcms sig 0 -0.5
RSP sp inp 1k
RSN sn inn 1k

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
save v(outp) v(outn) v(vdd) i(vdd) v(vcm)
* One period from 100 us, 80 us after the tone starts, at most 200 ns a step.
* On the extraction this gave the same THD to the printed digits as two
* periods from 120 us at 100 ns (tt) and as two periods from 80 us at 200 ns
* (ss_cold mismatch samples 1 and 2), with cm_full within 2 uV, in about a
* quarter of the time of the first.
tran 50n 200u 0 200n
let cm_error = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran cm_idle avg cm_error from=5u to=19u
meas tran cm_full avg cm_error from=100u to=200u
let cm_idle_mv = 1000 * cm_idle
let cm_full_mv = 1000 * cm_full
echo "cm_idle_mv = $&cm_idle_mv"
echo "cm_full_mv = $&cm_full_mv"
let vout = v(outp) - v(outn)
let psupply = -v(vdd) * i(vdd)
set wr_singlescale
set wr_vecnames
wrdata thd.dat vout psupply
.endc
.end
