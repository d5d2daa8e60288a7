* Self-test sequencer in d_cosim
* Needs build/cosim/cw_selftest.vvp (make cosim) and .param vdd12.
.subckt cw_selftest_cosim CLK RSTN START PULSE TEST BUSY DONE PASS
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7

* Sample the inputs at half of VDD12
ainputs [CLK RSTN START PULSE] [dclk drstn dstart dpulse] cw_selftest_adc
.model cw_selftest_adc adc_bridge in_low={vdd12/2} in_high={vdd12/2}
+ rise_delay=1p fall_delay=1p

* Tie events to 8 and gap to 4
ahigh dhigh cw_selftest_high
.model cw_selftest_high d_pullup
alow dlow cw_selftest_low
.model cw_selftest_low d_pulldown

* Sequencer in Icarus, vectors most significant bit first
asequencer [dclk drstn dstart dpulse
+ dlow dlow dlow dlow dhigh dlow dlow dlow
+ dlow dlow dlow dlow dlow dhigh dlow dlow]
+ [dtest dbusy ddone dpass dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] cw_selftest_vlog
.model cw_selftest_vlog d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/cw_selftest.vvp"]

* Drive the outputs at VDD12 levels
aoutputs [dtest dbusy ddone dpass dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7]
+ [otest obusy odone opass oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7] cw_selftest_dac
.model cw_selftest_dac dac_bridge out_low=0 out_high={vdd12} out_undef={vdd12/2}
+ t_rise=100p t_fall=100p

* Output source impedance
rtest otest TEST 200
rbusy obusy BUSY 200
rdone odone DONE 200
rpass opass PASS 200
rcount0 oc0 COUNT0 200
rcount1 oc1 COUNT1 200
rcount2 oc2 COUNT2 200
rcount3 oc3 COUNT3 200
rcount4 oc4 COUNT4 200
rcount5 oc5 COUNT5 200
rcount6 oc6 COUNT6 200
rcount7 oc7 COUNT7 200
.ends cw_selftest_cosim
