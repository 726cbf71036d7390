series 50 ohm between RFIN and OUTP, OUTN open
v1 s1 0 dc 0 ac 1
r1 s1 p1 50
v2 s2 0 dc 0 ac 0
r2 s2 p2 50
v3 s3 0 dc 0 ac 0
r3 s3 p3 50
rseries p1 p2 50
.control
set num_threads=1
ac lin 199 1g 100g
wrdata sp_port1.txt v(p1) v(p2) v(p3)
alter v1 ac = 0
alter v2 ac = 1
ac lin 199 1g 100g
wrdata sp_port2.txt v(p1) v(p2) v(p3)
alter v2 ac = 0
alter v3 ac = 1
ac lin 199 1g 100g
wrdata sp_port3.txt v(p1) v(p2) v(p3)
.endc
.end
