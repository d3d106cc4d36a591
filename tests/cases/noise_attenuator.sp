* noise_attenuator: a matched 6 dB T pad between 50 ohm ends at 290 K, whose noise figure is its loss

.temp 16.85
Vrf src 0 dc 0 ac 1
Rrf src in 50
R1 in mid 16.6667
R2 mid 0 66.6667
R3 mid out 16.6667
Rload out 0 50 noisy=0

.options sparse

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
noise v(out) vrf lin 2 2.38e9 2.42e9 1
setplot noise1
wrdata noise_attenuator all
.endc
.end
