* dout loads, 10 fF of wire and a kit gate on every bit
cdout0 dout0 0 10f
xload0 load0 dout0 vdd_bench 0 sg13g2_buf_1
cdout1 dout1 0 10f
xload1 load1 dout1 vdd_bench 0 sg13g2_buf_1
cdout2 dout2 0 10f
xload2 load2 dout2 vdd_bench 0 sg13g2_buf_1
cdout3 dout3 0 10f
xload3 load3 dout3 vdd_bench 0 sg13g2_buf_1
cdout4 dout4 0 10f
xload4 load4 dout4 vdd_bench 0 sg13g2_buf_1
cdout5 dout5 0 10f
xload5 load5 dout5 vdd_bench 0 sg13g2_buf_1
cdout6 dout6 0 10f
xload6 load6 dout6 vdd_bench 0 sg13g2_buf_1
cdout7 dout7 0 10f
xload7 load7 dout7 vdd_bench 0 sg13g2_buf_1
cdout8 dout8 0 10f
xload8 load8 dout8 vdd_bench 0 sg13g2_buf_1
cdout9 dout9 0 10f
xload9 load9 dout9 vdd_bench 0 sg13g2_buf_1
cdout10 dout10 0 10f
xload10 load10 dout10 vdd_bench 0 sg13g2_buf_1
cdout11 dout11 0 10f
xload11 load11 dout11 vdd_bench 0 sg13g2_buf_1
cdout12 dout12 0 10f
xload12 load12 dout12 vdd_bench 0 sg13g2_buf_1
cdout13 dout13 0 10f
xload13 load13 dout13 vdd_bench 0 sg13g2_buf_1
cdout14 dout14 0 10f
xload14 load14 dout14 vdd_bench 0 sg13g2_buf_1
cdout15 dout15 0 10f
xload15 load15 dout15 vdd_bench 0 sg13g2_buf_1
