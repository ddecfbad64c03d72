Benga distortion of the filter with model transconductors, one tone
.include header.spice
.include cells.spice
.include stimulus.spice
.include sg13g2_stdcell.spice
.include benga.spice

* SUPPLIES
VDD vdd 0 {vdd}
VDIG dvdd 0 {vdd}

* DIGITAL PINS
VON pinon 0 {vdd}
VRANGE pinrange 0 {range_lo * vdd}
XDRST rst_n pinon dvdd 0 sg13g2_buf_1
XDEN en pinon dvdd 0 sg13g2_buf_1
XDRNG range_lo pinrange dvdd 0 sg13g2_buf_1

* SOURCE
* amplitude_vpp differential at frequency from 20 us, 1 kOhm per side
VSIG sig 0 sin(0 {amplitude_vpp / 2} {frequency} 20u)
ESP sp vcm sig 0 0.5
ESN sn vcm sig 0 -0.5
RSP sp inp 1k
RSN sn inn 1k

* FILTER AND LOAD
XDUT vdd 0 inp inn outp outn vcm en range_lo rst_n benga
CLP outp 0 0.2p
CLN outn 0 0.2p

.tran {step} {stop} 0 {step}

.control
save v(outp) v(outn) v(vdd) i(vdd)
run
let vout = v(outp) - v(outn)
let psupply = -v(vdd) * i(vdd)
set wr_singlescale
set wr_vecnames
wrdata thd.dat vout psupply
.endc
.end
