.subckt elver_dac vdd vss vref vline vset b7 b6 b5 b4 b3 b2 b1 b0 out

* BIAS AND V-TO-I
Xbias vdd vss ib ib_vi elver_bias
Xvi   vdd vss vset vline rs vg root ib_vi elver_vi

* RESISTOR NETWORK AND LADDER
* the output line of the ladder is vsum, its dump line is vline
Xrnet rs out vsum vss elver_rnet
Xlad  vsum vline root vg s7 s6 s5 s4 s3 s2 s1 s0 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 vss elver_ladder
Xdrv  b7 b6 b5 b4 b3 b2 b1 b0 s7 s6 s5 s4 s3 s2 s1 s0 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 vdd vss elver_drv

* BUFFER
* holds vsum at vref
Xbuf  vdd vss vref inn out ib elver_buf
* loop-gain probe (0 V, 0 A; benches/bufloop.sp): vsum to the buffer's inn pin
Vlp_buf vsum inn DC 0
Ilp_buf vss inn DC 0

* ESTIMATED WIRE LOADS
* between the blocks, until they are drawn; each from a route length at about 0.1 fF/um of
* met2 over substrate plus its vias (the drawn ladder brings its own wiring)
* vsum runs about 0.5 mm, from the buffer's input to the ladder's lines and the Rf array
Cw_vsum vsum vss 50f
* vg runs about 0.3 mm, from the vg driver to the ladder's gate ring
Cw_vg   vg   vss 30f
* root runs about 0.3 mm, from the ladder's root track to the mirror's output device
Cw_root root vss 30f
* rs runs about 0.3 mm, from the pass device to the Rset array
Cw_rs   rs   vss 30f
.ends elver_dac
