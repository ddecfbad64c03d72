Benga adaptive-bias loop gain, idle and at large differential input
* A second benga_adabias shares the inputs and the ibias bias of a working
* transconductor and has its follower loops opened at its ga/fa and gb/fb ports.
* Its tail and sink copies feed sources that follow the transconductor's own tail
* and fold nodes. Both loops are measured at five differential inputs.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/benga_ota.spice
.include ../build/xschem/benga_bias.spice
.include ../build/xschem/benga_vcm.spice
.param vdd=1.2
.param vd=0 va=0 ia=0 vb=0 ib=0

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
VID vid 0 {vd}
ESP sp vcm vid 0 0.5
ESN sn vcm vid 0 -0.5
RSP sp inp 1k
RSN sn inn 1k

* WORKING TRANSCONDUCTOR, OUTPUTS HELD AT VCM
EHOLD hold 0 vcm 0 1
VOP outp hold 0
VON2 outn hold 0
XOTA vdd 0 inp inn outp outn outp outn vcm ib on benga_ota

* ADAPTIVE BIAS UNDER TEST
XADA vdd 0 inp inn ib ga gb fa fb tailp tailn foldp foldn on benga_adabias
VPA fa ga dc 0 ac {va}
IPA 0 fa dc 0 ac {ia}
VPB fb gb dc 0 ac {vb}
IPB 0 fb dc 0 ac {ib}
ETP tailp 0 xota.s1 0 1
ETN tailn 0 xota.s2 0 1
EFP foldp 0 xota.d1 0 1
EFN foldn 0 xota.d2 0 1

.control
* -0.2 V differential
alterparam vd=-0.2
alterparam va=1
alterparam ia=0
alterparam vb=0
alterparam ib=0
reset
ac dec 20 1k 1g
alterparam va=0
alterparam ia=1
reset
ac dec 20 1k 1g
alterparam vb=1
alterparam ib=0
alterparam va=0
alterparam ia=0
reset
ac dec 20 1k 1g
alterparam vb=0
alterparam ib=1
reset
ac dec 20 1k 1g
* -0.1 V differential
alterparam vd=-0.1
alterparam va=1
alterparam ia=0
alterparam vb=0
alterparam ib=0
reset
ac dec 20 1k 1g
alterparam va=0
alterparam ia=1
reset
ac dec 20 1k 1g
alterparam vb=1
alterparam ib=0
alterparam va=0
alterparam ia=0
reset
ac dec 20 1k 1g
alterparam vb=0
alterparam ib=1
reset
ac dec 20 1k 1g
* 0 V differential
alterparam vd=0
alterparam va=1
alterparam ia=0
alterparam vb=0
alterparam ib=0
reset
ac dec 20 1k 1g
alterparam va=0
alterparam ia=1
reset
ac dec 20 1k 1g
alterparam vb=1
alterparam ib=0
alterparam va=0
alterparam ia=0
reset
ac dec 20 1k 1g
alterparam vb=0
alterparam ib=1
reset
ac dec 20 1k 1g
* 0.1 V differential
alterparam vd=0.1
alterparam va=1
alterparam ia=0
alterparam vb=0
alterparam ib=0
reset
ac dec 20 1k 1g
alterparam va=0
alterparam ia=1
reset
ac dec 20 1k 1g
alterparam vb=1
alterparam ib=0
alterparam va=0
alterparam ia=0
reset
ac dec 20 1k 1g
alterparam vb=0
alterparam ib=1
reset
ac dec 20 1k 1g
* 0.2 V differential
alterparam vd=0.2
alterparam va=1
alterparam ia=0
alterparam vb=0
alterparam ib=0
reset
ac dec 20 1k 1g
alterparam va=0
alterparam ia=1
reset
ac dec 20 1k 1g
alterparam vb=1
alterparam ib=0
alterparam va=0
alterparam ia=0
reset
ac dec 20 1k 1g
alterparam vb=0
alterparam ib=1
reset
ac dec 20 1k 1g
* return ratio of each loop from its two runs
let v1 = ac1.v(fa)
let i1 = ac1.i(vpa)
let v2 = ac2.v(fa)
let i2 = ac2.i(vpa)
let loop_a_m200 = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = ac3.v(fb)
let i1 = ac3.i(vpb)
let v2 = ac4.v(fb)
let i2 = ac4.i(vpb)
let loop_b_m200 = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = ac5.v(fa)
let i1 = ac5.i(vpa)
let v2 = ac6.v(fa)
let i2 = ac6.i(vpa)
let loop_a_m100 = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = ac7.v(fb)
let i1 = ac7.i(vpb)
let v2 = ac8.v(fb)
let i2 = ac8.i(vpb)
let loop_b_m100 = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = ac9.v(fa)
let i1 = ac9.i(vpa)
let v2 = ac10.v(fa)
let i2 = ac10.i(vpa)
let loop_a_zero = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = ac11.v(fb)
let i1 = ac11.i(vpb)
let v2 = ac12.v(fb)
let i2 = ac12.i(vpb)
let loop_b_zero = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = ac13.v(fa)
let i1 = ac13.i(vpa)
let v2 = ac14.v(fa)
let i2 = ac14.i(vpa)
let loop_a_p100 = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = ac15.v(fb)
let i1 = ac15.i(vpb)
let v2 = ac16.v(fb)
let i2 = ac16.i(vpb)
let loop_b_p100 = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = ac17.v(fa)
let i1 = ac17.i(vpa)
let v2 = ac18.v(fa)
let i2 = ac18.i(vpa)
let loop_a_p200 = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = ac19.v(fb)
let i1 = ac19.i(vpb)
let v2 = ac20.v(fb)
let i2 = ac20.i(vpb)
let loop_b_p200 = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
set wr_singlescale
set wr_vecnames
wrdata adabias.dat loop_a_m200 loop_b_m200 loop_a_m100 loop_b_m100 loop_a_zero loop_b_zero loop_a_p100 loop_b_p100 loop_a_p200 loop_b_p200
.endc
.end
