* Decoded driver inputs for the static benches: each line follows v(code) through 1 kOhm
* A bench defines the node code (0 to 1023), {vdd} and {range}.

* segment lines
bsel_out_15 ssel_out_15 0 v = (v(code) > 1023.5) ? {vdd} : 0
rsel_out_15 ssel_out_15 sel_out_15 1k
bsel_div_15 ssel_div_15 0 v = ((v(code) > 959.5) && (v(code) < 1023.5)) ? {vdd} : 0
rsel_div_15 ssel_div_15 sel_div_15 1k
bsel_dump_15 ssel_dump_15 0 v = (v(code) < 959.5) ? {vdd} : 0
rsel_dump_15 ssel_dump_15 sel_dump_15 1k
bsel_out_14 ssel_out_14 0 v = (v(code) > 959.5) ? {vdd} : 0
rsel_out_14 ssel_out_14 sel_out_14 1k
bsel_div_14 ssel_div_14 0 v = ((v(code) > 895.5) && (v(code) < 959.5)) ? {vdd} : 0
rsel_div_14 ssel_div_14 sel_div_14 1k
bsel_dump_14 ssel_dump_14 0 v = (v(code) < 895.5) ? {vdd} : 0
rsel_dump_14 ssel_dump_14 sel_dump_14 1k
bsel_out_13 ssel_out_13 0 v = (v(code) > 895.5) ? {vdd} : 0
rsel_out_13 ssel_out_13 sel_out_13 1k
bsel_div_13 ssel_div_13 0 v = ((v(code) > 831.5) && (v(code) < 895.5)) ? {vdd} : 0
rsel_div_13 ssel_div_13 sel_div_13 1k
bsel_dump_13 ssel_dump_13 0 v = (v(code) < 831.5) ? {vdd} : 0
rsel_dump_13 ssel_dump_13 sel_dump_13 1k
bsel_out_12 ssel_out_12 0 v = (v(code) > 831.5) ? {vdd} : 0
rsel_out_12 ssel_out_12 sel_out_12 1k
bsel_div_12 ssel_div_12 0 v = ((v(code) > 767.5) && (v(code) < 831.5)) ? {vdd} : 0
rsel_div_12 ssel_div_12 sel_div_12 1k
bsel_dump_12 ssel_dump_12 0 v = (v(code) < 767.5) ? {vdd} : 0
rsel_dump_12 ssel_dump_12 sel_dump_12 1k
bsel_out_11 ssel_out_11 0 v = (v(code) > 767.5) ? {vdd} : 0
rsel_out_11 ssel_out_11 sel_out_11 1k
bsel_div_11 ssel_div_11 0 v = ((v(code) > 703.5) && (v(code) < 767.5)) ? {vdd} : 0
rsel_div_11 ssel_div_11 sel_div_11 1k
bsel_dump_11 ssel_dump_11 0 v = (v(code) < 703.5) ? {vdd} : 0
rsel_dump_11 ssel_dump_11 sel_dump_11 1k
bsel_out_10 ssel_out_10 0 v = (v(code) > 703.5) ? {vdd} : 0
rsel_out_10 ssel_out_10 sel_out_10 1k
bsel_div_10 ssel_div_10 0 v = ((v(code) > 639.5) && (v(code) < 703.5)) ? {vdd} : 0
rsel_div_10 ssel_div_10 sel_div_10 1k
bsel_dump_10 ssel_dump_10 0 v = (v(code) < 639.5) ? {vdd} : 0
rsel_dump_10 ssel_dump_10 sel_dump_10 1k
bsel_out_9 ssel_out_9 0 v = (v(code) > 639.5) ? {vdd} : 0
rsel_out_9 ssel_out_9 sel_out_9 1k
bsel_div_9 ssel_div_9 0 v = ((v(code) > 575.5) && (v(code) < 639.5)) ? {vdd} : 0
rsel_div_9 ssel_div_9 sel_div_9 1k
bsel_dump_9 ssel_dump_9 0 v = (v(code) < 575.5) ? {vdd} : 0
rsel_dump_9 ssel_dump_9 sel_dump_9 1k
bsel_out_8 ssel_out_8 0 v = (v(code) > 575.5) ? {vdd} : 0
rsel_out_8 ssel_out_8 sel_out_8 1k
bsel_div_8 ssel_div_8 0 v = ((v(code) > 511.5) && (v(code) < 575.5)) ? {vdd} : 0
rsel_div_8 ssel_div_8 sel_div_8 1k
bsel_dump_8 ssel_dump_8 0 v = (v(code) < 511.5) ? {vdd} : 0
rsel_dump_8 ssel_dump_8 sel_dump_8 1k
bsel_out_7 ssel_out_7 0 v = (v(code) > 511.5) ? {vdd} : 0
rsel_out_7 ssel_out_7 sel_out_7 1k
bsel_div_7 ssel_div_7 0 v = ((v(code) > 447.5) && (v(code) < 511.5)) ? {vdd} : 0
rsel_div_7 ssel_div_7 sel_div_7 1k
bsel_dump_7 ssel_dump_7 0 v = (v(code) < 447.5) ? {vdd} : 0
rsel_dump_7 ssel_dump_7 sel_dump_7 1k
bsel_out_6 ssel_out_6 0 v = (v(code) > 447.5) ? {vdd} : 0
rsel_out_6 ssel_out_6 sel_out_6 1k
bsel_div_6 ssel_div_6 0 v = ((v(code) > 383.5) && (v(code) < 447.5)) ? {vdd} : 0
rsel_div_6 ssel_div_6 sel_div_6 1k
bsel_dump_6 ssel_dump_6 0 v = (v(code) < 383.5) ? {vdd} : 0
rsel_dump_6 ssel_dump_6 sel_dump_6 1k
bsel_out_5 ssel_out_5 0 v = (v(code) > 383.5) ? {vdd} : 0
rsel_out_5 ssel_out_5 sel_out_5 1k
bsel_div_5 ssel_div_5 0 v = ((v(code) > 319.5) && (v(code) < 383.5)) ? {vdd} : 0
rsel_div_5 ssel_div_5 sel_div_5 1k
bsel_dump_5 ssel_dump_5 0 v = (v(code) < 319.5) ? {vdd} : 0
rsel_dump_5 ssel_dump_5 sel_dump_5 1k
bsel_out_4 ssel_out_4 0 v = (v(code) > 319.5) ? {vdd} : 0
rsel_out_4 ssel_out_4 sel_out_4 1k
bsel_div_4 ssel_div_4 0 v = ((v(code) > 255.5) && (v(code) < 319.5)) ? {vdd} : 0
rsel_div_4 ssel_div_4 sel_div_4 1k
bsel_dump_4 ssel_dump_4 0 v = (v(code) < 255.5) ? {vdd} : 0
rsel_dump_4 ssel_dump_4 sel_dump_4 1k
bsel_out_3 ssel_out_3 0 v = (v(code) > 255.5) ? {vdd} : 0
rsel_out_3 ssel_out_3 sel_out_3 1k
bsel_div_3 ssel_div_3 0 v = ((v(code) > 191.5) && (v(code) < 255.5)) ? {vdd} : 0
rsel_div_3 ssel_div_3 sel_div_3 1k
bsel_dump_3 ssel_dump_3 0 v = (v(code) < 191.5) ? {vdd} : 0
rsel_dump_3 ssel_dump_3 sel_dump_3 1k
bsel_out_2 ssel_out_2 0 v = (v(code) > 191.5) ? {vdd} : 0
rsel_out_2 ssel_out_2 sel_out_2 1k
bsel_div_2 ssel_div_2 0 v = ((v(code) > 127.5) && (v(code) < 191.5)) ? {vdd} : 0
rsel_div_2 ssel_div_2 sel_div_2 1k
bsel_dump_2 ssel_dump_2 0 v = (v(code) < 127.5) ? {vdd} : 0
rsel_dump_2 ssel_dump_2 sel_dump_2 1k
bsel_out_1 ssel_out_1 0 v = (v(code) > 127.5) ? {vdd} : 0
rsel_out_1 ssel_out_1 sel_out_1 1k
bsel_div_1 ssel_div_1 0 v = ((v(code) > 63.5) && (v(code) < 127.5)) ? {vdd} : 0
rsel_div_1 ssel_div_1 sel_div_1 1k
bsel_dump_1 ssel_dump_1 0 v = (v(code) < 63.5) ? {vdd} : 0
rsel_dump_1 ssel_dump_1 sel_dump_1 1k
bsel_out_0 ssel_out_0 0 v = (v(code) > 63.5) ? {vdd} : 0
rsel_out_0 ssel_out_0 sel_out_0 1k
bsel_div_0 ssel_div_0 0 v = ((v(code) > -0.5) && (v(code) < 63.5)) ? {vdd} : 0
rsel_div_0 ssel_div_0 sel_div_0 1k
bsel_dump_0 ssel_dump_0 0 v = (v(code) < -0.5) ? {vdd} : 0
rsel_dump_0 ssel_dump_0 sel_dump_0 1k

* fine bits, both polarities
bbit_p_5 sbit_p_5 0 v = (floor(v(code)/32+1e-3) - 2*floor(v(code)/64+1e-3) > 0.5) ? {vdd} : 0
rbit_p_5 sbit_p_5 bit_p_5 1k
bbit_n_5 sbit_n_5 0 v = (floor(v(code)/32+1e-3) - 2*floor(v(code)/64+1e-3) > 0.5) ? 0 : {vdd}
rbit_n_5 sbit_n_5 bit_n_5 1k
bbit_p_4 sbit_p_4 0 v = (floor(v(code)/16+1e-3) - 2*floor(v(code)/32+1e-3) > 0.5) ? {vdd} : 0
rbit_p_4 sbit_p_4 bit_p_4 1k
bbit_n_4 sbit_n_4 0 v = (floor(v(code)/16+1e-3) - 2*floor(v(code)/32+1e-3) > 0.5) ? 0 : {vdd}
rbit_n_4 sbit_n_4 bit_n_4 1k
bbit_p_3 sbit_p_3 0 v = (floor(v(code)/8+1e-3) - 2*floor(v(code)/16+1e-3) > 0.5) ? {vdd} : 0
rbit_p_3 sbit_p_3 bit_p_3 1k
bbit_n_3 sbit_n_3 0 v = (floor(v(code)/8+1e-3) - 2*floor(v(code)/16+1e-3) > 0.5) ? 0 : {vdd}
rbit_n_3 sbit_n_3 bit_n_3 1k
bbit_p_2 sbit_p_2 0 v = (floor(v(code)/4+1e-3) - 2*floor(v(code)/8+1e-3) > 0.5) ? {vdd} : 0
rbit_p_2 sbit_p_2 bit_p_2 1k
bbit_n_2 sbit_n_2 0 v = (floor(v(code)/4+1e-3) - 2*floor(v(code)/8+1e-3) > 0.5) ? 0 : {vdd}
rbit_n_2 sbit_n_2 bit_n_2 1k
bbit_p_1 sbit_p_1 0 v = (floor(v(code)/2+1e-3) - 2*floor(v(code)/4+1e-3) > 0.5) ? {vdd} : 0
rbit_p_1 sbit_p_1 bit_p_1 1k
bbit_n_1 sbit_n_1 0 v = (floor(v(code)/2+1e-3) - 2*floor(v(code)/4+1e-3) > 0.5) ? 0 : {vdd}
rbit_n_1 sbit_n_1 bit_n_1 1k
bbit_p_0 sbit_p_0 0 v = (floor(v(code)/1+1e-3) - 2*floor(v(code)/2+1e-3) > 0.5) ? {vdd} : 0
rbit_p_0 sbit_p_0 bit_p_0 1k
bbit_n_0 sbit_n_0 0 v = (floor(v(code)/1+1e-3) - 2*floor(v(code)/2+1e-3) > 0.5) ? 0 : {vdd}
rbit_n_0 sbit_n_0 bit_n_0 1k

* range, from the bench's parameter range (0 or 1)
brange_n srange_n 0 v = ({range} > 0.5) ? 0 : {vdd}
rrange_n srange_n range_n 1k
