* Thermal noise of the bias cell

* KLU refuses a noise analysis, so this deck goes back to the sparse solver.
.options sparse

* The output noise at a feed must be 4kT times the real part of the
* impedance there if the kit's res_high_po makes thermal noise.
VDDB vdd 0 {vdd}
IFEED 0 feed dc 0 ac 1
XBIAS feed other vb vdd 0 bias

.control
set num_threads=1
ac lin 1 1meg 1meg
let feed_ohm = real(v(feed))
print feed_ohm
noise v(feed) IFEED lin 1 1meg 1meg
print onoise_spectrum
.endc
