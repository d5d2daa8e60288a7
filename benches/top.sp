top bench: the self-test sequencer fires eight injections into the front end
.include ../spice/cw_frontend.spice
.include spad.sp
.include supplies.sp
.include selftest_cosim.sp

xsupply vrec vdd33 vdd12 vss bench_supplies
xdut cat vrec vdd33 vdd12 vss pd test pulse cw_frontend
xspad cat trig spad_bench
vtrig trig 0 0
cpulse pulse 0 20f

* Sequencer, clocked at 100 MHz, started once the front end is awake and
* the REF ladder has settled. The clock starts five periods before START,
* because every clock edge costs the analog solver a break point.
xselftest clk rst_n start pulse test busy done pass
+ count0 count1 count2 count3 count4 count5 count6 count7 cw_selftest_cosim
vclk clk_src 0 pulse(0 {vdd12} 650n 100p 100p 4.9n 10n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd12})
rrst rst_src rst_n 100
vstart start_src 0 pwl(0 0 700n 0 700.1n {vdd12})
rstart start_src start 100

* sleep while the rails come up, release at 60 ns
vpd pd_src 0 pwl(0 0 20n {vdd12} 60n {vdd12} 60.1n 0)
rpd pd_src pd 100

.control
set num_threads=1
save nointernals
tran 20p 1170n 0 0.2n
* voltages only, because every output of the sequencer's bridge writes
* a current of the same name
write top.raw allv
.endc
.end
