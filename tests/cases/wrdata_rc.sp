RC low-pass written by wrdata for the reader tests
* 1 kohm and 1 nF put the corner at 159.15 kHz
V1 in 0 dc 0 ac 1 pulse(0 1 1u 1n 1n 10u 20u)
R1 in out 1k
C1 out 0 1n
.control
* write the ac response as complex columns
ac dec 20 1k 10meg
wrdata wrdata_ac.txt v(out) v(in)
* write a short transient as real columns
tran 0.5u 5u
wrdata wrdata_tran.txt v(out) v(in)
.endc
.end
