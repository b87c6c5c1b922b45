swing: buffer swing at codes 0 and 7 and both VTUNE ends; tail current; device voltages across both EN edges
.include ip/athermaltune.spice

Vd vdd 0 {vdd}
Vddc vddc 0 {vdd}
xbias vdd 0 ib vbp vbn vco_bias
xcore vddc 0 en vbp vt b2 b1 b0 tankp tankn vco_core
xind tankp tankn tank_inductor
xbuf vdd 0 en vbn tankp tankn op on vco_buffer
xdinv vdd 0 en tankp tankn dclk div_inv
xdiv vdd 0 en dclk d16 tspc_div16

* INNER NODES
* Every net read inside a block is copied out here and nowhere else. The core is simulated extracted,
* where its inner nets carry flat names (xvar_gp for xvar.gp), labelled in its layout.
Eps ps 0 xcore.ps 0 1
Etg tg 0 xcore.tg 0 1
Etgd tgd 0 xcore.tgd 0 1
Evrb vrb 0 xcore.vrb 0 1
Evgp var_gp 0 xcore.xvar_gp 0 1
Evgn var_gn 0 xcore.xvar_gn 0 1
Eu2p u20_sp 0 xcore.xbank_xu20_sp 0 1
Eu2n u20_sn 0 xcore.xbank_xu20_sn 0 1
Eu0p u00_sp 0 xcore.xbank_xu00_sp 0 1
Eu0n u00_sn 0 xcore.xbank_xu00_sn 0 1
Ebgp buf_gp 0 xbuf.gp 0 1
Ebgn buf_gn 0 xbuf.gn 0 1
Ebdf buf_vdf 0 xbuf.vdf 0 1
Edin div_in 0 xdinv.in 0 1
Edx1 div_x1 0 xdinv.x1 0 1
Ednf div_nf 0 xdinv.xamp.nf 0 1

* IBIAS
* the chip reference's 20 uA sink with its 1 Mohm output resistance
Iib ib 0 20u
Rib ib 0 1meg
* VTUNE
* the loop filter's output, through 2 kohm with 20 pF at the pin
Vtune vtsrc 0 0.3
Rtune vtsrc vt 2k
Ctune vt 0 20p
* EN
* 100 ps edges through 50 ohm; the hold source lifts EN to the supply in the rest run
Ven ensrc enh pwl(0 0 2n 0 2.1n {vdd} 72n {vdd} 72.1n 0 110n 0 110.1n {vdd} 180n {vdd} 180.1n 0)
Venh enh 0 0
Ren ensrc en 50
* BAND
* code 0, then code 7 at 90 ns while EN is low; 100 ps edges through 50 ohm
Vb2 b2src 0 pwl(0 0 90n 0 90.1n {vdd})
Vb1 b1src 0 pwl(0 0 90n 0 90.1n {vdd})
Vb0 b0src 0 pwl(0 0 90n 0 90.1n {vdd})
Rb2 b2src b2 50
Rb1 b1src b1 50
Rb0 b0src b0 50
* LOADS
Cop op 0 100f
Con on 0 100f
* NOISE
* seeded Gaussian current into the tank, 1 uA rms, a new value every 10 ps
Inz tankp tankn trrandom(2 10p 0 1u 0)

.save v(op) v(on) v(en) v(vdd) v(vddc) v(vt) v(b2) v(b0) v(vbp) v(tankp) v(tankn)
.save v(ps) v(tg) v(tgd) v(vrb) v(var_gp) v(var_gn) v(u20_sp) v(u20_sn) v(u00_sp) v(u00_sn)
.save v(buf_gp) v(buf_gn) v(buf_vdf) v(div_in) v(div_x1) v(div_nf) i(vddc)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* REST
op
let vsupply = v(vdd)
set vs = "$&vsupply"
alter venh dc = $vs
tran 2p 1.5n 0 2p
let itail = -i(vddc)
wrdata swing_rest.txt v(en) v(tankp) v(tankn) itail
alter venh dc = 0
* VTUNE 0.3 V
tran 2.5p 200n 0 2.5p
let itail = -i(vddc)
wrdata swing_vt03.txt v(op) v(on) v(en) v(vdd) v(vddc) v(vt) v(b2) v(b0) v(vbp) v(tankp) v(tankn) v(ps) v(tg) v(tgd) v(vrb) v(var_gp) v(var_gn) v(u20_sp) v(u20_sn) v(u00_sp) v(u00_sn) v(buf_gp) v(buf_gn) v(buf_vdf) v(div_in) v(div_x1) v(div_nf) itail
* VTUNE 1.5 V
alter vtune dc=1.5
tran 2.5p 200n 0 2.5p
let itail = -i(vddc)
wrdata swing_vt15.txt v(op) v(on) v(en) v(vdd) v(vddc) v(vt) v(b2) v(b0) v(vbp) v(tankp) v(tankn) v(ps) v(tg) v(tgd) v(vrb) v(var_gp) v(var_gn) v(u20_sp) v(u20_sn) v(u00_sp) v(u00_sn) v(buf_gp) v(buf_gn) v(buf_vdf) v(div_in) v(div_x1) v(div_nf) itail
.endc
.end
