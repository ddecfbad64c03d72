Benga ac response, high and low range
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
XDHI range_hi pinoff dvdd 0 sg13g2_buf_1
XDLO range_lo pinon dvdd 0 sg13g2_buf_1

* SOURCE, 1 kOhm per side, common mode from each IP's vcm pin
VSIG sig 0 dc 0 ac 1
ESPH sph vcmh sig 0 0.5
ESNH snh vcmh sig 0 -0.5
RSPH sph inph 1k
RSNH snh innh 1k
ESPL spl vcml sig 0 0.5
ESNL snl vcml sig 0 -0.5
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
save v(outph) v(outnh) v(outpl) v(outnl)
ac dec 40 1k 100meg
let hh = v(outph) - v(outnh)
let hl = v(outpl) - v(outnl)
set wr_singlescale
set wr_vecnames
wrdata ac.dat hh hl
.endc
.end
