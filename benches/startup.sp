Benga start-up from a supply ramp and from enable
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
* The IP supply ramps over 10 us with en already high; the pin drivers sit on a
* supply that is up from the start, as an MCU's would be.
VDD vdd 0 pwl(0 0 10u {vdd})
VDIG dvdd 0 {vdd}

* DIGITAL PINS
* en falls at 60 us and rises again at 80 us
VON pinon 0 {vdd}
VOFF pinoff 0 0
VEN pinen 0 pwl(0 {vdd} 60u {vdd} 60.001u 0 80u 0 80.001u {vdd})
XDRST rst_n pinon dvdd 0 sg13g2_buf_1
XDEN en pinen dvdd 0 sg13g2_buf_1
XDRNG range_lo pinoff dvdd 0 sg13g2_buf_1

* SOURCE AT REST, 1 kOhm per side
RSP vcm inp 1k
RSN vcm inn 1k

* DEVICE UNDER TEST
XDUT vdd 0 inp inn outp outn vcm en range_lo rst_n benga
CLP outp 0 0.2p
CLN outn 0 0.2p

.control
save v(vcm) v(outp) v(outn) v(xdut.node_ap) v(xdut.node_an) v(xdut.ib1) i(vdd)
tran 20n 140u 0 100n
meas tran off_current avg i(vdd) from=70u to=79u
let off_ua = -1e6 * off_current
echo "off_ua = $&off_ua"
meas tran off_outp avg v(outp) from=70u to=79u
meas tran off_outn avg v(outn) from=70u to=79u
let off_outp_mv = 1000 * off_outp
let off_outn_mv = 1000 * off_outn
echo "off_outp_mv = $&off_outp_mv"
echo "off_outn_mv = $&off_outn_mv"
let vcm_ref = v(vcm)
let cm_out = (v(outp) + v(outn)) / 2
let cm_node_a = (v(xdut.node_ap) + v(xdut.node_an)) / 2
let bias_pin = v(xdut.ib1)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vcm_ref cm_out cm_node_a bias_pin
.endc
.end
