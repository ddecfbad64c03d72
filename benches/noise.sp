Benga input-referred noise, high range
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/benga_ota.spice
.include ../build/xschem/benga_bias.spice
.include ../build/xschem/benga_vcm.spice
.include ../build/xschem/benga_bank.spice
.include ../spice/benga.spice
.param vdd=1.2

* ngspice runs .noise on its sparse solver only, not on KLU
.option sparse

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
VSIG sig 0 dc 0 ac 1
ESP sp vcm sig 0 0.5
ESN sn vcm sig 0 -0.5
RSP sp inp 1k
RSN sn inn 1k

* DEVICE UNDER TEST
XDUT vdd 0 inp inn outp outn vcm en range_lo rst_n benga
CLP outp 0 0.2p
CLN outn 0 0.2p

.control
ac dec 20 1k 1meg
let hh = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata gain.dat hh
noise v(outp,outn) vsig dec 20 1k 1meg
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
