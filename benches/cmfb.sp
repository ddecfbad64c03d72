Benga common-mode loop gain at node A and node B, both ranges
* The biquad is wired here as in benga_biquad, with each node's sense pins taken
* apart from the node through a loop probe (series voltage plus shunt current, two
* runs each). Every transconductor stays in place and loads its nodes.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/benga_ota.spice
.include ../build/xschem/benga_bias.spice
.include ../build/xschem/benga_vcm.spice
.include ../build/xschem/benga_bank.spice
.param vdd=1.2
.param va=1 ia=0 vb=0 ib=0

* SUPPLIES
VDD vdd 0 {vdd}
VDIG dvdd 0 {vdd}

* DIGITAL PINS
VON pinon 0 {vdd}
XDON on pinon dvdd 0 sg13g2_buf_1
XDOFF on_n pinon dvdd 0 sg13g2_inv_1
XDBH bankh on_n dvdd 0 sg13g2_buf_1
XDCH clearh on_n dvdd 0 sg13g2_inv_1
XDBL bankl pinon dvdd 0 sg13g2_buf_1
XDCL clearl pinon dvdd 0 sg13g2_inv_1

* HIGH RANGE
XBIASH vdd 0 on on_n ih1 ih2 ih3 ih4 benga_bias
XVCMH vdd 0 on on_n vcmh benga_vcm
RSPH vcmh inph 1k
RSNH vcmh innh 1k
XH1 vdd 0 inph innh aph anh saph sanh vcmh ih1 on benga_ota
XH2 vdd 0 outnh outph aph anh saph sanh vcmh ih2 on benga_ota
XH4 vdd 0 anh aph aph anh saph sanh vcmh ih4 on benga_ota
XH3 vdd 0 aph anh outph outnh sbph sbnh vcmh ih3 on benga_ota
XCAH1 aph anh cap_cmim w=22.3u l=22.3u m=1
XCAH2 anh aph cap_cmim w=22.3u l=22.3u m=1
XCBH1 outph outnh cap_cmim w=30.4u l=30.4u m=1
XCBH2 outnh outph cap_cmim w=30.4u l=30.4u m=1
XBAH aph anh bankh clearh 0 benga_bank w=39.5u l=39.5u
XBBH outph outnh bankh clearh 0 benga_bank w=53.8u l=53.8u
CLPH outph 0 0.2p
CLNH outnh 0 0.2p
VPAPH aph saph dc 0 ac {va}
VPANH anh sanh dc 0 ac {va}
IPAPH 0 aph dc 0 ac {ia}
IPANH 0 anh dc 0 ac {ia}
VPBPH outph sbph dc 0 ac {vb}
VPBNH outnh sbnh dc 0 ac {vb}
IPBPH 0 outph dc 0 ac {ib}
IPBNH 0 outnh dc 0 ac {ib}

* LOW RANGE
XBIASL vdd 0 on on_n il1 il2 il3 il4 benga_bias
XVCML vdd 0 on on_n vcml benga_vcm
RSPL vcml inpl 1k
RSNL vcml innl 1k
XL1 vdd 0 inpl innl apl anl sapl sanl vcml il1 on benga_ota
XL2 vdd 0 outnl outpl apl anl sapl sanl vcml il2 on benga_ota
XL4 vdd 0 anl apl apl anl sapl sanl vcml il4 on benga_ota
XL3 vdd 0 apl anl outpl outnl sbpl sbnl vcml il3 on benga_ota
XCAL1 apl anl cap_cmim w=22.3u l=22.3u m=1
XCAL2 anl apl cap_cmim w=22.3u l=22.3u m=1
XCBL1 outpl outnl cap_cmim w=30.4u l=30.4u m=1
XCBL2 outnl outpl cap_cmim w=30.4u l=30.4u m=1
XBAL apl anl bankl clearl 0 benga_bank w=39.5u l=39.5u
XBBL outpl outnl bankl clearl 0 benga_bank w=53.8u l=53.8u
CLPL outpl 0 0.2p
CLNL outnl 0 0.2p
VPAPL apl sapl dc 0 ac {va}
VPANL anl sanl dc 0 ac {va}
IPAPL 0 apl dc 0 ac {ia}
IPANL 0 anl dc 0 ac {ia}
VPBPL outpl sbpl dc 0 ac {vb}
VPBNL outnl sbnl dc 0 ac {vb}
IPBPL 0 outpl dc 0 ac {ib}
IPBNL 0 outnl dc 0 ac {ib}

.control
* node A: voltage run, then current run
ac dec 20 1k 1g
alterparam va=0
alterparam ia=1
reset
ac dec 20 1k 1g
* node B
alterparam ia=0
alterparam vb=1
reset
ac dec 20 1k 1g
alterparam vb=0
alterparam ib=1
reset
ac dec 20 1k 1g
* return ratio from the two runs at each probe
let v1 = ac1.v(aph)
let i1 = ac1.i(vpaph)
let v2 = ac2.v(aph)
let i2 = ac2.i(vpaph)
let node_a_high = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = ac1.v(apl)
let i1 = ac1.i(vpapl)
let v2 = ac2.v(apl)
let i2 = ac2.i(vpapl)
let node_a_low = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = ac3.v(outph)
let i1 = ac3.i(vpbph)
let v2 = ac4.v(outph)
let i2 = ac4.i(vpbph)
let node_b_high = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = ac3.v(outpl)
let i1 = ac3.i(vpbpl)
let v2 = ac4.v(outpl)
let i2 = ac4.i(vpbpl)
let node_b_low = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
set wr_singlescale
set wr_vecnames
wrdata cmfb.dat node_a_high node_b_high node_a_low node_b_low
.endc
.end
