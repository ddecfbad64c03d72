Benga high-range response, transistor or model transconductors
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include benga.spice

* SUPPLIES
VDD vdd 0 {vdd}
VDIG dvdd 0 {vdd}

* DIGITAL PINS
VON pinon 0 {vdd}
VOFF pinoff 0 0
XDRST rst_n pinon dvdd 0 sg13g2_buf_1
XDEN en pinon dvdd 0 sg13g2_buf_1
XDHI range pinoff dvdd 0 sg13g2_buf_1

* SOURCE
* 1 kOhm per side, common mode from the IP's own vcm pin
VSIG sig 0 dc 0 ac 1
ESP sp vcm sig 0 0.5
ESN sn vcm sig 0 -0.5
RSP sp inp 1k
RSN sn inn 1k

* FILTER AND LOAD
XDUT vdd 0 inp inn outp outn vcm en range rst_n benga
CLP outp 0 0.2p
CLN outn 0 0.2p

.control
save v(outp) v(outn)
ac dec 40 1k 100meg
let high = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata response.dat high
.endc
.end
