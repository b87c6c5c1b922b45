pnoise: a Leeson estimate of phase noise at 1 MHz from 2.4 GHz, from .noise, AC and a transient
* ngspice has no periodic noise analysis: the figure is a Leeson estimate from .noise, and says so.
.include ip/athermaltune.spice
.option sparse
Vdd vdd 0 {vdd}
* reference sink
Iib ib 0 20u
Rib ib 0 1meg
* loop filter output
Vtune vts 0 0.9
Rtune vts vt 2k
Ctune vt 0 20p
* EN: 100 ps edges through 50 ohm; BAND code 2, static through 50 ohm
Ven ens enh pulse(0 {vdd} 2n 100p 100p 1 2)
* EN's hold source: 0 V for the transient and AC; raised to the supply for .noise
Venh enh 0 0
Ren ens en 50
Vb0 b0s 0 0
Rb0 b0s b0 50
Vb1 b1s 0 {vdd}
Rb1 b1s b1 50
Vb2 b2s 0 0
Rb2 b2s b2 50
x1 vdd 0 en ib vt b2 b1 b0 op on d16 athermaltune
Cop op 0 100f
Con on 0 100f
* the test current of the AC and noise analyses (no transient value)
Iac x1.tankp x1.tankn dc 0 ac 1
* tank noise: 1.1 uA rms on a 10 ps grid, the white density of the tank's 0.35 kohm loss
Inz x1.tankp x1.tankn trrandom(2 10p 0 1.1u 0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* DC point with EN low: the supply's value, then the tank's loss with the pair off
op
let vsupply = v(vdd)
set vs = "$&vsupply"
ac lin 41 2.0e9 3.0e9
let zr = real(v(x1.tankp) - v(x1.tankn))
let zi = imag(v(x1.tankp) - v(x1.tankn))
wrdata pnoise_ac.txt zr zi
* EN held high: every device's noise at the tank, referred to Iac
alter venh dc = $vs
noise v(x1.tankp, x1.tankn) iac lin 41 2.0e9 3.0e9
setplot noise1
wrdata pnoise_noise.txt inoise_spectrum
* EN back to its edge at 2 ns: the oscillator's carrier and amplitude
alter venh dc = 0
save v(x1.tankp) v(x1.tankn)
tran 5p 100n 0 5p
wrdata pnoise_tran.txt v(x1.tankp) v(x1.tankn)
.endc
.end
