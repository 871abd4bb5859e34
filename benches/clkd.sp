Weiro CLKD replica chain against the control clock-tree stand-in
.include $ROOT/build/kit/sg13g2_stdcell.spice
vdd VDD 0 {vdd}
vss VSS 0 0
vclk src 0 pulse(0 {vdd} 1n 100p 100p 5n 10n)
rclk src CLK 100
xb CLKI CLK VDD VSS sg13g2_buf_4
xd1 n1 CLKI VDD VSS sg13g2_dlygate4sd3_1
xd2 n2 n1 VDD VSS sg13g2_dlygate4sd3_1
xd3 n3 n2 VDD VSS sg13g2_dlygate4sd1_1
xd4 CLKD n3 VDD VSS sg13g2_dlygate4sd1_1
xt1 t1 CLK VDD VSS sg13g2_buf_2
xt2 t2 t1 VDD VSS sg13g2_buf_2
xt3 t3 t2 VDD VSS sg13g2_buf_2
xl t3l t3 VDD VSS sg13g2_inv_4
.control
tran 5p 4n
let half = 0.5 * v(VDD)[0]
meas tran clkd trig v(CLKI) val=$&half rise=1 targ v(CLKD) val=$&half rise=1
meas tran tree trig v(CLK) val=$&half rise=1 targ v(t3) val=$&half rise=1
let clkd_ns = clkd * 1e9
let tree_ns = tree * 1e9
echo "clkd_ns = $&clkd_ns"
echo "tree_ns = $&tree_ns"
.endc
.end
