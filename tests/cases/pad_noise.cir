6 dB matched resistive pad, noise at 290 K
* T pad for 50 ohm with a voltage ratio of exactly 2: 50/3 in series, 200/3 in shunt
vsrc src 0 dc 0 ac 1
rs src rfin 50 noisy=0
r1 rfin mid 16.6666667
r2 mid 0 66.6666667
r3 mid out 16.6666667
rl out 0 50 noisy=0
.temp 16.85
.control
set num_threads=1
noise v(out) vsrc dec 20 100meg 2g
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
