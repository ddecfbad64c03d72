Benga saturation margins in the four transconductors and output common mode at the peak, high range
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/benga_ota.spice
.include ../build/xschem/benga_bias.spice
.include ../build/xschem/benga_vcm.spice
.include ../build/xschem/benga_bank.spice
.include ../spice/benga.spice
.param vdd=1.2

* REPLICA SIZES
.param w_ms=15u l_ms=4u ng_ms=4
.param w_mf=1.875u l_mf=2u ng_mf=1
.param w_mfs=6u l_mfs=2u ng_mfs=1
.param w_mk=40u l_mk=1u ng_mk=8
.param w_m14=30u l_m14=8u ng_m14=1
.param w_m8=5u l_m8=1u ng_m8=1

* SUPPLIES
VDD vdd 0 {vdd}
VDIG dvdd 0 {vdd}

* DIGITAL PINS
VON pinon 0 {vdd}
VOFF pinoff 0 0
XDRST rst_n pinon dvdd 0 sg13g2_buf_1
XDEN en pinon dvdd 0 sg13g2_buf_1
XDRNG range_lo pinoff dvdd 0 sg13g2_buf_1

* SOURCE, 1 kOhm per side
VSIG sig 0 0
ESP sp vcm sig 0 0.5
ESN sn vcm sig 0 -0.5
RSP sp inp 1k
RSN sn inn 1k

* DEVICE UNDER TEST
XDUT vdd 0 inp inn outp outn vcm en range_lo rst_n benga
CLP outp 0 0.2p
CLN outn 0 0.2p

* REPLICAS
* The extraction renumbers its devices, so each device is copied by a kit device
* held at its gate, drain and source voltages by B sources, which load nothing.
* Node ds holds the drain-source drop with the sign that is positive for a device
* that conducts the usual way, because PSP reports |vds|.
.subckt hold_n d g s w=1u l=1u ng=1
BD dh 0 V = v(d)
BG gh 0 V = v(g)
BS sh 0 V = v(s)
BDS ds 0 V = v(d) - v(s)
XM dh gh sh 0 sg13_lv_nmos w={w} l={l} ng={ng} m=1
.ends

.subckt hold_p d g s w=1u l=1u ng=1
BD dh 0 V = v(d)
BG gh 0 V = v(g)
BS sh 0 V = v(s)
BDS ds 0 V = v(s) - v(d)
XM dh gh sh sh sg13_lv_pmos w={w} l={l} ng={ng} m=1
.ends

* One transconductor's devices on its own net names
.subckt replicas inp inn outp outn d1 d2 nb cx cxs ncas rs1 rs2 rf1 rf2 rfs1 rfs2 nd rsa rsb xa xb ka kb
XMS1 d1 nb rs1 hold_n w={w_ms} l={l_ms} ng={ng_ms}
XMS2 d2 nb rs2 hold_n w={w_ms} l={l_ms} ng={ng_ms}
XMF1 d1 cx rf1 hold_n w={w_mf} l={l_mf} ng={ng_mf}
XMF2 d2 cx rf2 hold_n w={w_mf} l={l_mf} ng={ng_mf}
XMFS1 d1 cxs rfs1 hold_n w={w_mfs} l={l_mfs} ng={ng_mfs}
XMFS2 d2 cxs rfs2 hold_n w={w_mfs} l={l_mfs} ng={ng_mfs}
XMK1 outn ncas d1 hold_n w={w_mk} l={l_mk} ng={ng_mk}
XMK2 outp ncas d2 hold_n w={w_mk} l={l_mk} ng={ng_mk}
XM14A d1 nd rsa hold_n w={w_m14} l={l_m14} ng={ng_m14}
XM14B d2 nd rsb hold_n w={w_m14} l={l_m14} ng={ng_m14}
XM8A ka inp xa hold_p w={w_m8} l={l_m8} ng={ng_m8}
XM8B kb inn xb hold_p w={w_m8} l={l_m8} ng={ng_m8}
.ends

* The extraction flattens XADA into the transconductor as nets xada_NAME, and
* signoff renames such paths only below an instance placed in the deck itself.
* So the adaptive-bias nets are spelt as extracted, and under --schematic they
* match nothing. A replica held at a missing net carries no current, which the
* post step rejects.
XR1 inp inn xdut.node_ap xdut.node_an
+ xdut.xbq.xota1.d1 xdut.xbq.xota1.d2 xdut.xbq.xota1.nb xdut.xbq.xota1.cx xdut.xbq.xota1.cxs xdut.xbq.xota1.ncas
+ xdut.xbq.xota1.rs1 xdut.xbq.xota1.rs2 xdut.xbq.xota1.rf1 xdut.xbq.xota1.rf2 xdut.xbq.xota1.rfs1 xdut.xbq.xota1.rfs2
+ xdut.xbq.xota1.xada_nd xdut.xbq.xota1.xada_rsa xdut.xbq.xota1.xada_rsb
+ xdut.xbq.xota1.xada_xa xdut.xbq.xota1.xada_xb xdut.xbq.xota1.xada_ka xdut.xbq.xota1.xada_kb
+ replicas
XR2 outn outp xdut.node_ap xdut.node_an
+ xdut.xbq.xota2.d1 xdut.xbq.xota2.d2 xdut.xbq.xota2.nb xdut.xbq.xota2.cx xdut.xbq.xota2.cxs xdut.xbq.xota2.ncas
+ xdut.xbq.xota2.rs1 xdut.xbq.xota2.rs2 xdut.xbq.xota2.rf1 xdut.xbq.xota2.rf2 xdut.xbq.xota2.rfs1 xdut.xbq.xota2.rfs2
+ xdut.xbq.xota2.xada_nd xdut.xbq.xota2.xada_rsa xdut.xbq.xota2.xada_rsb
+ xdut.xbq.xota2.xada_xa xdut.xbq.xota2.xada_xb xdut.xbq.xota2.xada_ka xdut.xbq.xota2.xada_kb
+ replicas
XR3 xdut.node_ap xdut.node_an outp outn
+ xdut.xbq.xota3.d1 xdut.xbq.xota3.d2 xdut.xbq.xota3.nb xdut.xbq.xota3.cx xdut.xbq.xota3.cxs xdut.xbq.xota3.ncas
+ xdut.xbq.xota3.rs1 xdut.xbq.xota3.rs2 xdut.xbq.xota3.rf1 xdut.xbq.xota3.rf2 xdut.xbq.xota3.rfs1 xdut.xbq.xota3.rfs2
+ xdut.xbq.xota3.xada_nd xdut.xbq.xota3.xada_rsa xdut.xbq.xota3.xada_rsb
+ xdut.xbq.xota3.xada_xa xdut.xbq.xota3.xada_xb xdut.xbq.xota3.xada_ka xdut.xbq.xota3.xada_kb
+ replicas
XR4 xdut.node_an xdut.node_ap xdut.node_ap xdut.node_an
+ xdut.xbq.xota4.d1 xdut.xbq.xota4.d2 xdut.xbq.xota4.nb xdut.xbq.xota4.cx xdut.xbq.xota4.cxs xdut.xbq.xota4.ncas
+ xdut.xbq.xota4.rs1 xdut.xbq.xota4.rs2 xdut.xbq.xota4.rf1 xdut.xbq.xota4.rf2 xdut.xbq.xota4.rfs1 xdut.xbq.xota4.rfs2
+ xdut.xbq.xota4.xada_nd xdut.xbq.xota4.xada_rsa xdut.xbq.xota4.xada_rsb
+ xdut.xbq.xota4.xada_xa xdut.xbq.xota4.xada_xb xdut.xbq.xota4.xada_ka xdut.xbq.xota4.xada_kb
+ replicas

.control
save v(outp) v(outn) v(vcm)
foreach ota 1 2 3 4
  foreach dev ms1 ms2 mf1 mf2 mfs1 mfs2 mk1 mk2 m14a m14b
    save v(xr{$ota}.x{$dev}.ds) @n.xr{$ota}.x{$dev}.xm.nsg13_lv_nmos[vdss] @n.xr{$ota}.x{$dev}.xm.nsg13_lv_nmos[ids]
  end
  foreach dev m8a m8b
    save v(xr{$ota}.x{$dev}.ds) @n.xr{$ota}.x{$dev}.xm.nsg13_lv_pmos[vdss] @n.xr{$ota}.x{$dev}.xm.nsg13_lv_pmos[ids]
  end
end

* +-200 mV stands for the peak of 400 mVpp. Each sweep starts at idle, because a
* direct operating point at the peak can settle on an unstable equilibrium at ss_cold.
foreach stop 0.2 -0.2
  let step = $stop / 20
  dc vsig 0 $stop $&step
  if $stop > 0
    set side = rise
  else
    set side = fall
  end

  * MARGINS AND COMMON MODE
  let cm = (v(outp) + v(outn)) / 2 - v(vcm)
  set columns = ( cm )
  foreach ota 1 2 3 4
    foreach dev ms1 ms2 mf1 mf2 mfs1 mfs2 mk1 mk2 m14a m14b
      let margin_{$dev}_xota{$ota} = v(xr{$ota}.x{$dev}.ds) - @n.xr{$ota}.x{$dev}.xm.nsg13_lv_nmos[vdss]
      let current_{$dev}_xota{$ota} = @n.xr{$ota}.x{$dev}.xm.nsg13_lv_nmos[ids]
      set columns = ( $columns margin_{$dev}_xota{$ota} current_{$dev}_xota{$ota} )
    end
    foreach dev m8a m8b
      let margin_{$dev}_xota{$ota} = v(xr{$ota}.x{$dev}.ds) - @n.xr{$ota}.x{$dev}.xm.nsg13_lv_pmos[vdss]
      let current_{$dev}_xota{$ota} = @n.xr{$ota}.x{$dev}.xm.nsg13_lv_pmos[ids]
      set columns = ( $columns margin_{$dev}_xota{$ota} current_{$dev}_xota{$ota} )
    end
  end
  set wr_singlescale
  set wr_vecnames
  wrdata peak_{$side}.dat $columns
end
.endc
.end
