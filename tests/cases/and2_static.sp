* and2_1: supply current with A high and B low held, for the datasheet static current test
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 27
.option method=gear reltol=1e-6

vvpwr vpwr 0 1.8
vvpb  vpb  0 1.8
vvgnd vgnd 0 0
vvnb  vnb  0 0
va    a    0 1.8
van   a_n  0 0
vb    b    0 0
vbn   b_n  0 1.8
xdut a a_n b b_n vgnd vnb vpb vpwr x x_n oprix_dcvsl__and2_1

.control
op
let i_vpwr = i(vvpwr)
let i_vpb = i(vvpb)
let i_a = i(va)
let i_bn = i(vbn)
let v_x = v(x)
let v_xn = v(x_n)
echo "S i_vpwr=$&i_vpwr i_vpb=$&i_vpb i_a=$&i_a i_bn=$&i_bn v_x=$&v_x v_xn=$&v_xn"
quit
.endc
.end
