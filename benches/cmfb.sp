Benga common-mode loop gain at node A and node B, both ranges, at idle and at the peak
* A loop probe (series voltage plus shunt current, two runs each) stands between
* each node of benga_biquad and its sense ports, which the top level ties together.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/benga_ota.spice
.include ../build/xschem/benga_bias.spice
.include ../build/xschem/benga_vcm.spice
.include ../build/xschem/benga_bank.spice
.include ../spice/benga_biquad.spice
.param vdd=1.2
.param va=1 ia=0 vb=0 ib=0
.param vdiff=0

* SUPPLIES
VDD vdd 0 {vdd}
VDIG dvdd 0 {vdd}

* DC DIFFERENTIAL INPUT
VSIG sig 0 {vdiff}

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
ESPH sph vcmh sig 0 0.5
ESNH snh vcmh sig 0 -0.5
RSPH sph inph 1k
RSNH snh innh 1k
XBQH vdd 0 inph innh outph outnh aph anh saph sanh sbph sbnh
+ vcmh ih1 ih2 ih3 ih4 on bankh clearh benga_biquad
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
ESPL spl vcml sig 0 0.5
ESNL snl vcml sig 0 -0.5
RSPL spl inpl 1k
RSNL snl innl 1k
XBQL vdd 0 inpl innl outpl outnl apl anl sapl sanl sbpl sbnl
+ vcml il1 il2 il3 il4 on bankl clearl benga_biquad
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

* STARTING POINT
* Both filter nodes start at vcm. Without this the extracted filter can miss
* its operating point, and ngspice's transient fallback then settles with
* node A near ground, a state that the filter leaves again within 40 us.
.nodeset v(aph)={0.375*vdd} v(anh)={0.375*vdd} v(outph)={0.375*vdd} v(outnh)={0.375*vdd}
.nodeset v(apl)={0.375*vdd} v(anl)={0.375*vdd} v(outpl)={0.375*vdd} v(outnl)={0.375*vdd}

.control
* Every loop is probed at idle and with 200 mV of DC differential input, the
* peak of 400 mVpp, where the sense pairs steer furthest.
set sets = ( idle peak )
let index = 0
foreach input 0 0.2
  let index = index + 1
  set name = $sets[$&index]
  alterparam vdiff=$input

  * node A: voltage run, then current run
  alterparam va=1
  reset
  ac dec 20 1k 1g
  set a1 = $curplot
  alterparam va=0
  alterparam ia=1
  reset
  ac dec 20 1k 1g
  set a2 = $curplot

  * node B
  alterparam ia=0
  alterparam vb=1
  reset
  ac dec 20 1k 1g
  set b1 = $curplot
  alterparam vb=0
  alterparam ib=1
  reset
  ac dec 20 1k 1g
  set b2 = $curplot
  alterparam ib=0

  * return ratio from the two runs at each probe
  let v1 = {$a1}.v(aph)
  let i1 = {$a1}.i(vpaph)
  let v2 = {$a2}.v(aph)
  let i2 = {$a2}.i(vpaph)
  let node_a_high = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
  let v1 = {$a1}.v(apl)
  let i1 = {$a1}.i(vpapl)
  let v2 = {$a2}.v(apl)
  let i2 = {$a2}.i(vpapl)
  let node_a_low = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
  let v1 = {$b1}.v(outph)
  let i1 = {$b1}.i(vpbph)
  let v2 = {$b2}.v(outph)
  let i2 = {$b2}.i(vpbph)
  let node_b_high = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
  let v1 = {$b1}.v(outpl)
  let i1 = {$b1}.i(vpbpl)
  let v2 = {$b2}.v(outpl)
  let i2 = {$b2}.i(vpbpl)
  let node_b_low = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
  set wr_singlescale
  set wr_vecnames
  wrdata cmfb_{$name}.dat node_a_high node_b_high node_a_low node_b_low
end
.endc
.end
