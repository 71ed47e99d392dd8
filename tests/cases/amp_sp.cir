amplifier-like two-port, 100 ohm at port 1
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 0 portnum 2 z0 50
rin rfin 0 100
gforward out 0 rfin 0 0.1
* reverse transfer kept small enough that the input still reads 100 ohm to 0.01 dB
greverse rfin 0 out 0 1u
rout out 0 200
.control
set num_threads=1
sp dec 10 10meg 10g
write sp.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
