* noise_poly: thermal noise of the kit's poly resistors at each drawn width, against 4kTR

* Each resistor loads a noiseless 1 kohm from its own source, so its density at the output is
* 4kTR (Rs / (R + Rs))^2, with R read from the gain R / (R + Rs) of the same analysis.
.param f_noise=20meg r_source=1k

V035 in035 0 dc 0 ac 1
R035 in035 out035 {r_source} noisy=0
X035 out035 0 0 sky130_fd_pr__res_high_po_0p35 l=10

V069 in069 0 dc 0 ac 1
R069 in069 out069 {r_source} noisy=0
X069 out069 0 0 sky130_fd_pr__res_high_po_0p69 l=10

V141 in141 0 dc 0 ac 1
R141 in141 out141 {r_source} noisy=0
X141 out141 0 0 sky130_fd_pr__res_high_po_1p41 l=10

V285 in285 0 dc 0 ac 1
R285 in285 out285 {r_source} noisy=0
X285 out285 0 0 sky130_fd_pr__res_high_po_2p85 l=10

V573 in573 0 dc 0 ac 1
R573 in573 out573 {r_source} noisy=0
X573 out573 0 0 sky130_fd_pr__res_high_po_5p73 l=10

.csparam f_noise_hz={f_noise}
.csparam r_source_ohm={r_source}

.options sparse

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata noise_poly_stimulus.dat f_noise_hz r_source_ohm
foreach width 035 069 141 285 573
    destroy all
    noise v(out$width) v$width lin 1 $&f_noise_hz $&f_noise_hz
    setplot noise1
    wrdata noise_poly_$width onoise_spectrum inoise_spectrum
end
destroy all
echo "widths_run = 5"
.endc
