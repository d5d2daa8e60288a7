* SPAD bench model
* The anode is biased so that the excess bias equals V(CAT). A TRIG pulse
* above 0.5 V starts an avalanche of V(CAT)/1k that builds up in 0.2 ns and
* dies once it falls below 100 uA. Below 0.1 V excess a trigger does nothing.
.subckt spad_bench CAT TRIG
cjunction CAT 0 0.8p
cwire CAT 0 0.2p

* avalanche latch, set by a trigger, held while the current lasts
blatch latch 0 v = (v(TRIG) > 0.5 && v(CAT) > 0.1) ? 1 : ((v(held) > 0.5 && v(CAT) * v(build) > 0.1) ? 1 : 0)
rheld latch held 1k
cheld held 0 1f

* build-up of 0.2 ns, 10 to 90 percent
rbuild latch build 1k
cbuild build 0 91f

* avalanche through the 1 kOhm series resistance
bavalanche CAT 0 i = v(CAT) > 0 ? v(CAT) / 1k * v(build) : 0
.ends spad_bench
