* Self-test sequencer in d_cosim with a stand-in front end
.param vdd12=1.2
.csparam half=0.6
.include selftest_cosim.sp

* Clock, reset and start
vclock clock_source 0 pulse(0 {vdd12} 5n 100p 100p 4.9n 10n)
rclock clock_source clk 200
cclock clk 0 10f
vreset reset_source 0 pwl(0 0 20n 0 20.1n {vdd12})
rreset reset_source rst_n 200
creset rst_n 0 10f
vstart start_source 0 pwl(0 0 62n 0 62.1n {vdd12})
rstart start_source start 200
cstart start 0 10f

* Stand-in front end, a PULSE of 3 ns starting 5 ns after each TEST edge
aprobe [test] [test_digital] standin_adc
.model standin_adc adc_bridge in_low={vdd12/2} in_high={vdd12/2} rise_delay=1p fall_delay=1p
adelay test_digital delayed standin_delay
.model standin_delay d_buffer rise_delay=5n fall_delay=5n
aend delayed ended standin_end
.model standin_end d_inverter rise_delay=3n fall_delay=3n
aedge [delayed ended] pulse_digital standin_and
.model standin_and d_and rise_delay=1p fall_delay=1p
adrive [pulse_digital] [pulse_drive] standin_dac
.model standin_dac dac_bridge out_low=0 out_high={vdd12} t_rise=100p t_fall=100p
rpulse pulse_drive pulse 200
cpulse pulse 0 10f

* Sequencer
xsequencer clk rst_n start pulse test busy done pass
+ count0 count1 count2 count3 count4 count5 count6 count7 cw_selftest_cosim
ctest test 0 10f

.control
set num_threads=1
tran 20p 700n
meas tran bit0 find v(count0) at=690n
meas tran bit1 find v(count1) at=690n
meas tran bit2 find v(count2) at=690n
meas tran bit3 find v(count3) at=690n
meas tran bit4 find v(count4) at=690n
meas tran bit5 find v(count5) at=690n
meas tran bit6 find v(count6) at=690n
meas tran bit7 find v(count7) at=690n
meas tran done_level find v(done) at=690n
meas tran pass_level find v(pass) at=690n
let counted = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half) + 16 * (bit4 gt half) + 32 * (bit5 gt half) + 64 * (bit6 gt half) + 128 * (bit7 gt half)
print counted
.endc
.end
