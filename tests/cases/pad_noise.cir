6 dB pi pad at 85 C, noise from a 50 ohm source held at 290 K
.include pad.sp
.options sparse
.temp 85

* dtemp sets the source resistor to 290 K at a circuit temperature of 85 C
vsrc src 0 dc 0 ac 1
rsource src in 50 dtemp={290-273.15-85}
xpad in out pad loss_db=6

* noiseless load, because the noise factor leaves out the termination
rload out 0 50 noisy=0

.noise v(out) vsrc lin 15 5.15g 5.85g

.control
run
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
