Benga transconductor characterisation for its Verilog-A model
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice

* SUPPLIES
VDD vdd 0 {vdd}
VDIG dvdd 0 {vdd}

* ENABLE THROUGH KIT CELLS
VON pinon 0 {vdd}
XDON on pinon dvdd 0 sg13g2_buf_1
XDOFF on_n pinon dvdd 0 sg13g2_inv_1

* BIAS AND REFERENCE
XBIAS vdd 0 on on_n ib1 ib2 ib3 vdd benga_bias
XVCM vdd 0 on on_n vcm benga_vcm

* REFERENCE
* Every source below hangs from a buffered copy of vcm, so that no test current
* flows into the vcm cell's output.
EHOLD hold 0 vcm 0 1

* GM AND INPUT CAPACITANCE
* Inputs driven differentially about vcm, outputs held at vcm
VID vid 0 0 ac 0
EIP ip1 hold vid 0 0.5
EIN in1 hold vid 0 -0.5
VIP inp1 ip1 0
VIN inn1 in1 0
VOP1 outp1 hold 0
VON1 outn1 hold 0
XGM vdd 0 inp1 inn1 outp1 outn1 outp1 outn1 vcm ib1 on benga_ota

* OUTPUT CONDUCTANCE AND CAPACITANCE
* Inputs at vcm, outputs driven differentially about vcm
VOD vod 0 0 ac 0
EOP op2 hold vod 0 0.5
EON on2 hold vod 0 -0.5
VOP2 outp2 op2 0
VON2 outn2 on2 0
XOUT vdd 0 hold hold outp2 outn2 outp2 outn2 vcm ib2 on benga_ota

* COMMON-MODE LOOP
* Outputs held at vcm, the sense inputs moved together by vsc
VSC vsc 0 0
ESP sp3 hold vsc 0 1
VOP3 outp3 hold 0
VON3 outn3 hold 0
XCM vdd 0 hold hold outp3 outn3 sp3 sp3 vcm ib3 on benga_ota

.control
* Every current below is the one leaving a transconductor pin into its source.
op
echo "vcm_v = $&v(vcm)"

save i(vop1) i(von1) i(vip) i(vin) i(vop2) i(von2) i(vop3) i(von3)
set wr_singlescale
set wr_vecnames

dc vid -0.6 0.6 0.005
let current = (i(vop1) - i(von1)) / 2
wrdata transfer.dat current

dc vod -0.1 0.1 0.01
let current = (i(vop2) - i(von2)) / 2
wrdata output.dat current

dc vsc -0.05 0.05 0.005
let current = (i(vop3) + i(von3)) / 2
wrdata common.dat current

alter vid ac = 1
alter vod ac = 1
ac dec 20 10k 10meg
let gain = (i(vop1) - i(von1)) / 2
let input = (i(vip) - i(vin)) / 2
let output = (i(vop2) - i(von2)) / 2
wrdata admittance.dat gain input output
.endc
.end
