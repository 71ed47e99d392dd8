ideal gain of 7.5 at 868 MHz with LO feedthrough and an offset on the output
vin rfin 0 dc 0 sin(0 20m 868meg 0 0 30)
egain amp 0 rfin 0 7.5
vlo out amp dc 0.45 sin(0.45 0.3 840meg 0 0 75)
.control
set num_threads=1
tran 2p 50n
write function.raw v(rfin) v(out)
.endc
.end
