Benga common-mode loop gain at node A and node B, both ranges, at idle and at the peak
* A loop probe (series voltage plus shunt current, two runs each) stands between
* each node of benga_biquad and its sense ports, which the top level ties together.
* One filter is simulated at a time, its range set by the parameter lo: with
* both filters in one circuit the extracted operating point at the peak found
* neither gmin nor source stepping, and with one it does.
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
.param lo=0

* SUPPLIES
VDD vdd 0 {vdd}
VDIG dvdd 0 {vdd}

* DC DIFFERENTIAL INPUT
VSIG sig 0 {vdiff}

* DIGITAL PINS
* lo=0: high range, bank off and cleared; lo=1: low range, bank on
VON pinon 0 {vdd}
VLO pinlo 0 {lo*vdd}
XDON on pinon dvdd 0 sg13g2_buf_1
XDOFF on_n pinon dvdd 0 sg13g2_inv_1
XDB bank pinlo dvdd 0 sg13g2_buf_1
XDC clear pinlo dvdd 0 sg13g2_inv_1

* FILTER
XBIAS vdd 0 on on_n ib1 ib2 ib3 ib4 benga_bias
XVCM vdd 0 on on_n vcm benga_vcm
ESP sp vcm sig 0 0.5
ESN sn vcm sig 0 -0.5
RSP sp inp 1k
RSN sn inn 1k
XBQ vdd 0 inp inn outp outn ap an sap san sbp sbn
+ vcm ib1 ib2 ib3 ib4 on bank clear benga_biquad
CLP outp 0 0.2p
CLN outn 0 0.2p
VPAP ap sap dc 0 ac {va}
VPAN an san dc 0 ac {va}
IPAP 0 ap dc 0 ac {ia}
IPAN 0 an dc 0 ac {ia}
VPBP outp sbp dc 0 ac {vb}
VPBN outn sbn dc 0 ac {vb}
IPBP 0 outp dc 0 ac {ib}
IPBN 0 outn dc 0 ac {ib}

* STARTING POINT
* Node A starts at vcm and the outputs at vcm plus and minus half the input,
* where the filter's unity DC gain puts them. These seed Newton's first try
* only: gmin and source stepping start again from zero.
.nodeset v(ap)={0.375*vdd} v(an)={0.375*vdd}
.nodeset v(outp)={0.375*vdd+vdiff/2} v(outn)={0.375*vdd-vdiff/2}

.control
* No transient fallback: where gmin and source stepping both fail, the run
* stops with an error instead of taking the end of a transient as its
* operating point (at the ss_cold peak that transient ran past 30 minutes).
optran 1 1 1 0 100u 0
set strict_errorhandling

* Every loop is probed at idle and with 200 mV of DC differential input, the
* peak of 400 mVpp, where the sense pairs steer furthest, in each range.
set sets = ( idle peak )
set ranges = ( high low )
let index = 0
foreach input 0 0.2
  let index = index + 1
  set name = $sets[$&index]
  alterparam vdiff=$input
  let rindex = 0
  foreach range 0 1
    let rindex = rindex + 1
    set rname = $ranges[$&rindex]
    alterparam lo=$range

    * node A: voltage run, then current run
    alterparam va=1
    reset
    ac dec 20 1k 1g
    set a1_{$rname} = $curplot
    alterparam va=0
    alterparam ia=1
    reset
    ac dec 20 1k 1g
    set a2_{$rname} = $curplot

    * node B
    alterparam ia=0
    alterparam vb=1
    reset
    ac dec 20 1k 1g
    set b1_{$rname} = $curplot
    alterparam vb=0
    alterparam ib=1
    reset
    ac dec 20 1k 1g
    set b2_{$rname} = $curplot
    alterparam ib=0
  end

  * return ratio from the two runs at each probe
  let v1 = {$a1_high}.v(ap)
  let i1 = {$a1_high}.i(vpap)
  let v2 = {$a2_high}.v(ap)
  let i2 = {$a2_high}.i(vpap)
  let node_a_high = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
  let v1 = {$a1_low}.v(ap)
  let i1 = {$a1_low}.i(vpap)
  let v2 = {$a2_low}.v(ap)
  let i2 = {$a2_low}.i(vpap)
  let node_a_low = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
  let v1 = {$b1_high}.v(outp)
  let i1 = {$b1_high}.i(vpbp)
  let v2 = {$b2_high}.v(outp)
  let i2 = {$b2_high}.i(vpbp)
  let node_b_high = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
  let v1 = {$b1_low}.v(outp)
  let i1 = {$b1_low}.i(vpbp)
  let v2 = {$b2_low}.v(outp)
  let i2 = {$b2_low}.i(vpbp)
  let node_b_low = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
  set wr_singlescale
  set wr_vecnames
  wrdata cmfb_{$name}.dat node_a_high node_b_high node_a_low node_b_low
end
.endc
.end
