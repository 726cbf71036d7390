matched 6 dB pad for the noise measurement
vrf src 0 dc 0 ac 1
rsource src in 50 noisy=0
ra in mid 16.6667
rb mid 0 66.6667
rc mid out 16.6667
rload out 0 50 noisy=0
.temp 16.85
.control
set num_threads=1
set sqrnoise
noise v(out) vrf lin 35 26g 43g
setplot noise1
wrdata noise_in.txt inoise_spectrum
noise v(out) vrf lin 1 35g 35g 1
setplot noise3
set filetype=ascii
write noise_35g.raw
.endc
.end
