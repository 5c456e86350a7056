* rakmono_analog at the bench, its driver inputs named as in benches/decoded.spice
xdut vdd 0 iref out dump
+ sel_out_15 sel_out_14 sel_out_13 sel_out_12 sel_out_11 sel_out_10 sel_out_9 sel_out_8
+ sel_out_7 sel_out_6 sel_out_5 sel_out_4 sel_out_3 sel_out_2 sel_out_1 sel_out_0
+ sel_div_15 sel_div_14 sel_div_13 sel_div_12 sel_div_11 sel_div_10 sel_div_9 sel_div_8
+ sel_div_7 sel_div_6 sel_div_5 sel_div_4 sel_div_3 sel_div_2 sel_div_1 sel_div_0
+ sel_dump_15 sel_dump_14 sel_dump_13 sel_dump_12 sel_dump_11 sel_dump_10 sel_dump_9 sel_dump_8
+ sel_dump_7 sel_dump_6 sel_dump_5 sel_dump_4 sel_dump_3 sel_dump_2 sel_dump_1 sel_dump_0
+ bit_p_5 bit_p_4 bit_p_3 bit_p_2 bit_p_1 bit_p_0 bit_n_5 bit_n_4 bit_n_3 bit_n_2 bit_n_1 bit_n_0
+ range_n rakmono_analog
