.include ../build/ctrl/benga_ctrl.spice
.include benga_biquad.spice

.subckt benga vdd vss inp inn outp outn vcm en range_lo rst_n

XCTRL vdd vss rst_n en range_lo on on_n bank clear benga_ctrl
XBIAS vdd vss on on_n ib1 ib2 ib3 ib4 benga_bias
XVCM vdd vss on on_n vcm benga_vcm
XBQ vdd vss inp inn outp outn node_ap node_an node_ap node_an outp outn
+ vcm ib1 ib2 ib3 ib4 on bank clear benga_biquad

.ends
