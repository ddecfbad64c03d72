.subckt benga_biquad vdd vss inp inn outp outn vcm ib1 ib2 ib3 ib4 on bank clear

* INTEGRATOR A: input, feedback and damping
XOTA1 vdd vss inp inn ap an ap an vcm ib1 on benga_ota
XOTA2 vdd vss outn outp ap an ap an vcm ib2 on benga_ota
XOTA4 vdd vss an ap ap an ap an vcm ib4 on benga_ota

* INTEGRATOR B
XOTA3 vdd vss ap an outp outn outp outn vcm ib3 on benga_ota

* FIXED CAPACITORS
* Anti-parallel halves give both nodes the same plate parasitics. C_B = 2 C_A for
* Q = 0.707; sizes include the transconductor and load capacitance at 435 kHz.
XCA1 ap an cap_cmim w=22.3u l=22.3u m=1
XCA2 an ap cap_cmim w=22.3u l=22.3u m=1
XCB1 outp outn cap_cmim w=30.4u l=30.4u m=1
XCB2 outn outp cap_cmim w=30.4u l=30.4u m=1

* LOW-RANGE BANKS
* Three times each node's total high-range capacitance
XBA ap an bank clear vss benga_bank w=39.5u l=39.5u
XBB outp outn bank clear vss benga_bank w=53.8u l=53.8u

.ends
