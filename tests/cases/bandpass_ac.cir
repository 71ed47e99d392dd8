buffered two-pole band-pass, poles at 100 MHz and 3 GHz
vin rfin 0 dc 0 ac 1
chigh rfin a 1.59154943p
rhigh a 0 1k
ebuffer b 0 a 0 4
rlow b c 1k
clow c 0 53.0516477f
eout out 0 c 0 1
.control
set num_threads=1
ac dec 50 1meg 100g
write ac.raw v(rfin) v(out)
set filetype=ascii
write ac_ascii.raw v(rfin) v(out)
.endc
.end
