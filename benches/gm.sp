Benga transconductor Gm against differential input
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/benga_ota.spice
.include ../build/xschem/benga_bias.spice
.include ../build/xschem/benga_vcm.spice
.param vdd=1.2
.param vcm_shift=0

* SUPPLIES
VDD vdd 0 {vdd}
VDIG dvdd 0 {vdd}

* ENABLE THROUGH KIT CELLS
VON pinon 0 {vdd}
XDON on pinon dvdd 0 sg13g2_buf_1
XDOFF on_n pinon dvdd 0 sg13g2_inv_1

* BIAS AND REFERENCE
* The three spare bias outputs sink from vdd, as they would from idle transconductors.
XBIAS vdd 0 on on_n ib vdd vdd vdd benga_bias
XVCM vdd 0 on on_n vcm benga_vcm

* INPUT, 1 kOhm per side
* vcm_shift moves the source common mode off vcm for the headroom runs
VSHIFT vcms vcm {vcm_shift}
VID vid 0 0
ESP sp vcms vid 0 0.5
ESN sn vcms vid 0 -0.5
RSP sp inp 1k
RSN sn inn 1k

* OUTPUTS HELD AT VCM
EHOLD hold 0 vcm 0 1
VOP outp hold 0
VON2 outn hold 0
XDUT vdd 0 inp inn outp outn outp outn vcm ib on benga_ota

* FOLLOWER REPLICAS
* The extracted cell has no device names, so a kit PMOS of each follower's size
* (M8A, M8B: 5u/1u) is held at that follower's gate, source and drain voltages,
* and its saturation margin is the follower's. They load nothing in the cell.
BSA rsa 0 V = v(xdut.xada.xa)
BGA rga 0 V = v(inp)
BDA rda 0 V = v(xdut.xada.ka)
XRA rda rga rsa rsa sg13_lv_pmos w=5u l=1u ng=1 m=1
BSB rsb 0 V = v(xdut.xada.xb)
BGB rgb 0 V = v(inn)
BDB rdb 0 V = v(xdut.xada.kb)
XRB rdb rgb rsb rsb sg13_lv_pmos w=5u l=1u ng=1 m=1

.control
* FOLLOWER SATURATION AT IDLE
op
let margin_a = @n.xra.nsg13_lv_pmos[vds] - @n.xra.nsg13_lv_pmos[vdss]
let margin_b = @n.xrb.nsg13_lv_pmos[vds] - @n.xrb.nsg13_lv_pmos[vdss]
let follower_margin_mv = 500 * (margin_a + margin_b - abs(margin_a - margin_b))
echo "follower_margin_mv = $&follower_margin_mv"

* SWEEP
save i(vop) i(von2)
dc vid -0.5 0.5 0.002
let iout = (i(vop) - i(von2)) / 2
set wr_singlescale
set wr_vecnames
wrdata gm.dat iout
.endc
.end
