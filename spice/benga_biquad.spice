.subckt benga_biquad vdd vss inp inn outp outn node_ap node_an sense_ap sense_an sense_bp sense_bn
+ vcm ib1 ib2 ib3 ib4 on bank clear

* The top level ties each node's sense ports to the node. They are separate
* ports only so that a testbench can open the common-mode loops there.

* INTEGRATOR A: input, feedback and damping
XOTA1 vdd vss inp inn node_ap node_an sense_ap sense_an vcm ib1 on benga_ota
XOTA2 vdd vss outn outp node_ap node_an sense_ap sense_an vcm ib2 on benga_ota
XOTA4 vdd vss node_an node_ap node_ap node_an sense_ap sense_an vcm ib4 on benga_ota

* INTEGRATOR B
XOTA3 vdd vss node_ap node_an outp outn sense_bp sense_bn vcm ib3 on benga_ota

* FIXED CAPACITORS
* Anti-parallel halves give both nodes the same plate parasitics. C_B = 2 C_A for
* Q = 0.707. Sizes include the transconductor and load capacitance at 435 kHz,
* and carry the same 1.25 scaling as Gm.
XCA1 node_ap node_an cap_cmim w=23.38u l=23.38u m=1
XCA2 node_an node_ap cap_cmim w=23.38u l=23.38u m=1
XCB1 outp outn cap_cmim w=32.88u l=32.88u m=1
XCB2 outn outp cap_cmim w=32.88u l=32.88u m=1

* LOW-RANGE BANKS
* Three times each node's total high-range capacitance
XBA node_ap node_an bank clear vss benga_bank w=44.16u l=44.16u
XBB outp outn bank clear vss benga_bank w=60.15u l=60.15u

* ESTIMATED WIRE LOADS
* Routes between the cells, from the plan in Floorplan and wire loads. They stand
* until the whole filter is drawn and its extraction replaces them. The two sides
* of each pair are routed alike, so they carry equal loads.
CWAP node_ap vss 32.1f $ 135 um Metal3 at 66.3 aF/um, 380 um Metal4 at 60.9 aF/um
CWAN node_an vss 32.1f $ 135 um Metal3 at 66.3 aF/um, 380 um Metal4 at 60.9 aF/um
CWBP outp vss 15.3f $ 135 um Metal3 at 66.3 aF/um, 105 um Metal4 at 60.9 aF/um
CWBN outn vss 15.3f $ 135 um Metal3 at 66.3 aF/um, 105 um Metal4 at 60.9 aF/um
CWIP inp vss 6.7f $ 110 um Metal4 at 60.9 aF/um
CWIN inn vss 6.7f $ 110 um Metal4 at 60.9 aF/um
CWVCM vcm vss 38.0f $ 110 um Metal3 at 66.3 aF/um, 505 um Metal4 at 60.9 aF/um
CWB1 ib1 vss 7.6f $ 55 um Metal3 at 66.3 aF/um, 65 um Metal4 at 60.9 aF/um
CWB2 ib2 vss 16.7f $ 55 um Metal3 at 66.3 aF/um, 215 um Metal4 at 60.9 aF/um
CWB3 ib3 vss 16.7f $ 55 um Metal3 at 66.3 aF/um, 215 um Metal4 at 60.9 aF/um
CWB4 ib4 vss 7.6f $ 55 um Metal3 at 66.3 aF/um, 65 um Metal4 at 60.9 aF/um

.ends
