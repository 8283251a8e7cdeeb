DAPPLE-TRIP first stage held at mid-integration, input-referred noise
.include ../circuits/dt_comparator.sp

* noise_bias.inc, written by noise.py, sets vtrip (the mid-integration level), and rseries and
* rnoisy for the resistor in series with inp
.include noise_bias.inc

* tail on, inputs on the reference
vdd vdd 0 {vdd}
vclkc clkc 0 {vdd}
vcm inn 0 {vref}
vd inps inn dc 0 ac 1
rser inps inp {rseries} noisy={rnoisy}

* word 00001111
xcmp inp inn clkc vdd vdd vdd vdd 0 0 0 0 dip din vdd 0 dt_comparator

* dip and din held at the trip level through 1 H, with a noiseless 10 kOhm at signal frequencies
vtp tp 0 {vtrip}
vtn tn 0 {vtrip}
lhp dip tp 1
lhn din tn 1
rhp dip tp 10k noisy=0
rhn din tn 10k noisy=0

.control
* response of the unit gates to the input, through the input resistance and gate switches
ac dec 20 1k 100g
let gates = v(xcmp.g0) - v(xcmp.g4)
write fixture_gates.raw gates
noise v(dip,din) vd dec 20 1k 100g
setplot noise1
write fixture.raw inoise_spectrum
.endc
.end
