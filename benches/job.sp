Benga whole IP from power-down, in-band and stop-band tones, both ranges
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
* rst_n holds both filters in power-down until 2 us
VON pinon 0 {vdd}
VOFF pinoff 0 0
VRST pinrst 0 pwl(0 0 2u 0 2.001u {vdd})
XDRST rst_n pinrst dvdd 0 sg13g2_buf_1
XDEN en pinon dvdd 0 sg13g2_buf_1
XDHI range_hi pinoff dvdd 0 sg13g2_buf_1
XDLO range_lo pinon dvdd 0 sg13g2_buf_1

* SOURCES: 10 kHz plus four times the nominal cutoff, 100 mV peak differential each
VBAND band 0 sin(0 0.1 10k)
VSTOPH stoph 0 sin(0 0.1 1.8meg)
VSTOPL stopl 0 sin(0 0.1 450k)
ESPH sph vcmh value={0.5 * (v(band) + v(stoph))}
ESNH snh vcmh value={-0.5 * (v(band) + v(stoph))}
RSPH sph inph 1k
RSNH snh innh 1k
ESPL spl vcml value={0.5 * (v(band) + v(stopl))}
ESNL snl vcml value={-0.5 * (v(band) + v(stopl))}
RSPL spl inpl 1k
RSNL snl innl 1k

* DEVICES UNDER TEST
XHI vdd 0 inph innh outph outnh vcmh en range_hi rst_n benga
XLO vdd 0 inpl innl outpl outnl vcml en range_lo rst_n benga
CLPH outph 0 0.2p
CLNH outnh 0 0.2p
CLPL outpl 0 0.2p
CLNL outnl 0 0.2p

.control
save v(sph) v(snh) v(spl) v(snl) v(outph) v(outnh) v(outpl) v(outnl)
tran 10n 140u 0 20n
let in_hi = v(sph) - v(snh)
let out_hi = v(outph) - v(outnh)
let in_lo = v(spl) - v(snl)
let out_lo = v(outpl) - v(outnl)
set wr_singlescale
set wr_vecnames
wrdata job.dat in_hi out_hi in_lo out_lo
.endc
.end
