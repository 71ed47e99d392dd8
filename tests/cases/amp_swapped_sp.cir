amplifier-like two-port with its ports exchanged
vp1 out 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfin 0 dc 0 ac 0 portnum 2 z0 50
rin rfin 0 100
gforward out 0 rfin 0 0.1
greverse rfin 0 out 0 1u
rout out 0 200
.control
set num_threads=1
sp dec 10 10meg 10g
write sp.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
