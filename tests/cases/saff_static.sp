* saff_1: supply current with CLK and D low and 0 stored, for the datasheet leakage test
@MODELS@
.include "@NETLIST@"
.temp 27

* With CLK low the tail and the drains of the input pair float, so gmin is set as in the
* characteriser's operating points. The default of 1e-12 adds about 10% to the leakage.
.option method=gear reltol=1e-6 gmin=1e-15

vvpwr vpwr 0 1.8
vvpb  vpb  0 1.8
vvgnd vgnd 0 0
vvnb  vnb  0 0
vclk  clk  0 0
vd    d    0 0
xdut clk d vgnd vnb vpb vpwr q q_n oprix_dcvsl__saff_1

* The output latch holds either level with CLK low, so the stored 0 is set as the start
.nodeset v(q)=0 v(q_n)=1.8

.control
op
let i_vpwr = i(vvpwr)
let i_vpb = i(vvpb)
let v_q = v(q)
let v_qn = v(q_n)
echo "S i_vpwr=$&i_vpwr i_vpb=$&i_vpb v_q=$&v_q v_qn=$&v_qn"
quit
.endc
.end
