CLKD replica against the registered address path from the CLK pin
.include $ROOT/build/kit/sg13g2_stdcell.spice
.include $ROOT/spice/weiro_decoder.spice
.include $ROOT/spice/weiro_ctrl_io.spice
.include $ROOT/spice/weiro_clkd.spice
* The plain Newton start of the operating point ends in NaN at ss_cold with the
* delay cells present, so the operating point begins with gmin stepping.
.options method=gear reltol=1e-4 noopiter
.csparam vdd={vdd}
.csparam tlogic={tlogic}

vdd VDD 0 {vdd}
vss VSS 0 0

* CLOCK PIN
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
xclkdrv CLK clk_src VDD VSS sg13g2_buf_4

* CONTROL LOGIC CLOCK TREE
xtree CLK ctree VDD VSS weiro_ctrl_tree

* REGISTERED ADDRESS
* The step starts tlogic after the tree output, as the co-simulation's output
* bridge does, and its delay is set from the first run below.
vaddr qa_bridge 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
xaddrbuf QA qa_bridge VDD VSS sg13g2_buf_2
xdec QA VSS VSS VSS VSS VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL SEN VDD VSS weiro_decoder

* MACRO CLOCK, REPLICA AND PHASE GATES
xclkbuf CLKI CLK VDD VSS sg13g2_buf_4
xclkn CLKN CLKI VDD VSS sg13g2_inv_1
xclkd CLKI CLKD VDD VSS weiro_clkd
xread READ CLKI CLKD VDD VSS sg13g2_and2_1
xwrite WRITE CLKI CLKD VDD VSS sg13g2_nor2_1
xrestore RESTORE CLKN CLKD VDD VSS sg13g2_nor2_1

.save v(CLK) v(ctree) v(qa_bridge) v(QA) v(xdec.A3B) v(CLKI) v(CLKD)

.control
let half = vdd / 2

* TREE OUTPUT
* A failed measure reads 0 here, so every one is checked against it.
tran 2p 16n
let t_tree1 = 0
let t_tree2 = 0
meas tran t_tree1 when v(ctree)=$&half rise=1
meas tran t_tree2 when v(ctree)=$&half rise=2
if (t_tree1 <= 0) or (t_tree2 <= 0)
  echo "clkd: tree output not found"
  quit 1
end

* ADDRESS STEP
* 1 ps for the input bridge, then tlogic and a 50 ps edge; rises at the first clock, falls at the second
let start = t_tree1 + 1e-12 + tlogic
let width = t_tree2 - t_tree1 - 50e-12
let period = 2 * (t_tree2 - t_tree1)
alter @vaddr[pulse] = [ 0 $&vdd $&start 50e-12 50e-12 $&width $&period ]
tran 2p 16n

* DELAYS FROM THE CLK PIN
let d_tree = 0
let d_clkd = 0
let d_q_rise = 0
let d_q_fall = 0
let d_qb_fall = 0
let d_qb_rise = 0
meas tran d_tree trig v(CLK) val=$&half rise=1 targ v(ctree) val=$&half rise=1
meas tran d_clkd trig v(CLK) val=$&half rise=1 targ v(CLKD) val=$&half rise=1
meas tran d_q_rise trig v(CLK) val=$&half rise=1 targ v(QA) val=$&half rise=1
meas tran d_q_fall trig v(CLK) val=$&half rise=2 targ v(QA) val=$&half fall=1
meas tran d_qb_fall trig v(CLK) val=$&half rise=1 targ v(xdec.A3B) val=$&half fall=1
meas tran d_qb_rise trig v(CLK) val=$&half rise=2 targ v(xdec.A3B) val=$&half rise=1
if (d_tree <= 0) or (d_clkd <= 0) or (d_q_rise <= 0) or (d_q_fall <= 0) or (d_qb_fall <= 0) or (d_qb_rise <= 0)
  echo "clkd: a measurement failed"
  quit 1
end

* LATEST ADDRESS EDGE
* the complement from the decoder's input inverter is the later of the two predecoder inputs
let qaddr = d_q_rise
if d_q_fall > qaddr
  let qaddr = d_q_fall
end
let address = qaddr
if d_qb_fall > address
  let address = d_qb_fall
end
if d_qb_rise > address
  let address = d_qb_rise
end

let tree_ns = d_tree * 1e9
let qaddr_ns = qaddr * 1e9
let address_ns = address * 1e9
let clkd_ns = d_clkd * 1e9
let clkd_margin_pct = (d_clkd / address - 1) * 100
echo "tree_ns = $&tree_ns"
echo "qaddr_ns = $&qaddr_ns"
echo "address_ns = $&address_ns"
echo "clkd_ns = $&clkd_ns"
echo "clkd_margin_pct = $&clkd_margin_pct"
.endc
.end
