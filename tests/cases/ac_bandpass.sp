* ==============================================================================
* ac_bandpass.sp    RC band-pass for the ac_post tests
* ==============================================================================
v1 in 0 dc 0 ac 1
c1 in a 1u
r1 a 0 79577.4715
e1 b 0 a 0 1
r2 b out 1k
c2 out 0 1.59154943n
.control
set wr_singlescale
set wr_vecnames
ac dec 20 0.01 1meg
wrdata ac_bandpass.txt mag(v(out)) db(v(out))
.endc
.end
