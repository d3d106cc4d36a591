* mixer core and LO buffer, one drawn cell

.subckt rf_core vdd vss rf_in lo_p lo_n s_p s_n tail d_p d_n g_bias i_core i_lo v_cm_lo
Xcore vdd vss rf_in g_bias s_p s_n tail d_p d_n i_core mixer_core
Xlo vdd vss lo_p lo_n s_p s_n v_cm_lo i_lo lo_buffer
.ends rf_core
