* IF feedback network around if_ota

.subckt if_feedback d_p d_n in_p in_n out_p out_n vss

* input resistors, about 700 ohm
xrin_p d_p in_p vss sky130_fd_pr__res_high_po_2p85 l=4.88
xrin_n d_n in_n vss sky130_fd_pr__res_high_po_2p85 l=4.88

* feedback resistors, cross-coupled, about 1.7 kohm
* sized for IIP3 at ss_cold, where the IF gain is highest, rather than for gain
xrf_p out_n in_p vss sky130_fd_pr__res_high_po_2p85 l=13.93
xrf_n out_p in_n vss sky130_fd_pr__res_high_po_2p85 l=13.93

* feedback capacitors, 0.25 pF
xcf_p out_n in_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcf_n out_p in_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.ends if_feedback
