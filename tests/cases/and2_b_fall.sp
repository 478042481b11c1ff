* and2_1: supply energy of one B fall with A held high, for the datasheet energy test
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 27
.option method=gear reltol=1e-4

vvpwr vpwr 0 1.8
vvpb  vpb  0 1.8
vvgnd vgnd 0 0
vvnb  vnb  0 0
va    a    0 1.8
van   a_n  0 0
vb    b    0 pwl(0 1.8 0.2n 1.8 @RAMP_END@ 0)
vbn   b_n  0 pwl(0 0 0.2n 0 @RAMP_END@ 1.8)
cx    x    0 @LOAD@
cxn   x_n  0 @LOAD@
xdut a a_n b b_n vgnd vnb vpb vpwr x x_n oprix_dcvsl__and2_1

.control
tran 2p 2n
meas tran q_vpwr integ i(vvpwr) from=0 to=2n
meas tran q_vpb integ i(vvpb) from=0 to=2n
meas tran i_still avg i(vvpwr) from=0 to=0.1n
meas tran v_x find v(x) at=1.99n
meas tran v_xn find v(x_n) at=1.99n
echo "E q_vpwr=$&q_vpwr q_vpb=$&q_vpb i_still=$&i_still v_x=$&v_x v_xn=$&v_xn"
quit
.endc
.end
