pad_noise: a 3.000 dB T pad at 105 C, as the nf bench measures it
* ----------------------------------------------------------------------------
* pad_noise.sp  known-answer noise figure at 105 C
* ----------------------------------------------------------------------------
* A passive pad of loss L at T reads F = 1 + (L - 1) T / 290 K, here 3.613 dB
* (3.62 dB for a pad of 3.01 dB).
.temp 105

v1  p1   0    dc 0 ac 1
r1  p1   rfin 50  noisy=0
ra  rfin m    8.5500
rb  m    0    141.93
rc  m    rfout 8.5500
r2  rfout 0   50  noisy=0

.control
set wr_singlescale
set wr_vecnames
ac lin 17 10e9 18e9
wrdata nf_gain.txt v(rfout)
noise v(rfout) v1 lin 17 10e9 18e9
setplot noise1
wrdata nf_noise.txt onoise_spectrum
.endc
.end
