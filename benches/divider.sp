DAPPLE-TRIP divider: ratio, rail current, ramp lag and source time constants
.include ../circuits/dt_divider.sp
.include ../circuits/dt_input_select.sp
.include ../circuits/dt_comparator.sp
.include ../circuits/dt_latch.sp

* supplies
vdd vdd 0 {vdd}
vvss vss 0 0

* rail: held, down 10 mV, then up 20 mV at 10 mV/us
* The LDO output is modelled as 48 Ohm of rppd, and vsense reads the divider current.
vldo ldo 0 pwl(0 {vrail} 1u {vrail} 2u {vrail-10m} 4u {vrail+10m})
xrldo ldo rs vss rppd w=4u l=0.6u
vsense rs vrail 0

* bench reference through 1 kOhm
vvref refsrc 0 {vref}
xrref refsrc vref vss rppd w=2u l=7.5u

* normal mode, loaded by the input select and the comparator in precharge with word 00001111
xdiv vrail vref vdiv vcalp vrefn vss dt_divider
xsel vdiv vcalp vrefn vref vss inp inn vdd vss dt_input_select
xcmp inp inn vss vdd vdd vdd vdd vss vss vss vss dip din vdd vss dt_comparator
xlat dip din vdd outp outn vdd vss dt_latch

* calibration mode, the same from its own rail source
vldocal ldocal 0 {vrail}
xrldocal ldocal vrailcal vss rppd w=4u l=0.6u
xdivcal vrailcal vref vdivcal vcalpcal vrefncal vss dt_divider
xselcal vdivcal vcalpcal vrefncal vref vdd inpcal inncal vdd vss dt_input_select
xcmpcal inpcal inncal vss vdd vdd vdd vdd vss vss vss vss dipcal dincal vdd vss dt_comparator
xlatcal dipcal dincal vdd outpcal outncal vdd vss dt_latch

* Zero outside the ac runs, which read each node's impedance: vdiv and vrefn in normal mode,
* vcalp in calibration mode, where the short joins it to vrefncal.
iprobediv 0 vdiv dc 0 ac 1
iproberefn 0 vrefn dc 0 ac 0
iprobecalp 0 vcalpcal dc 0 ac 0

.control
op
let ratio = v(vdiv)/v(vrail)
let ratio_error_mv = 1000*(1.5*v(vdiv) - v(vrail))
let irail_ua = 1e6*i(vsense)
print ratio
print ratio_error_mv
print irail_ua

* source time constants from the -3 dB point of each impedance
ac dec 40 100k 1g
let z3 = vm(vdiv)[0]/sqrt(2)
meas ac f_div when vm(vdiv)=$&z3
alter iprobediv acmag=0
alter iproberefn acmag=1
ac dec 40 100k 1g
let z3 = vm(vrefn)[0]/sqrt(2)
meas ac f_refn when vm(vrefn)=$&z3
alter iproberefn acmag=0
alter iprobecalp acmag=1
ac dec 40 100k 1g
let z3 = vm(vcalpcal)[0]/sqrt(2)
meas ac f_calp when vm(vcalpcal)=$&z3
let tau_vdiv_ns = 1e9/(2*pi*ac1.f_div)
let tau_vrefn_ns = 1e9/(2*pi*ac2.f_refn)
let tau_vcalp_ns = 1e9/(2*pi*ac3.f_calp)
let tau_high = tau_vdiv_ns
if tau_vrefn_ns > tau_high
  let tau_high = tau_vrefn_ns
end
if tau_vcalp_ns > tau_high
  let tau_high = tau_vcalp_ns
end
let tau_low = tau_vdiv_ns
if tau_vrefn_ns < tau_low
  let tau_low = tau_vrefn_ns
end
if tau_vcalp_ns < tau_low
  let tau_low = tau_vcalp_ns
end
let tau_spread_pct = 200*(tau_high - tau_low)/(tau_high + tau_low)
print tau_vdiv_ns
print tau_vrefn_ns
print tau_vcalp_ns
print tau_spread_pct

* The lag is read 1 us into the rising ramp, about 20 time constants, against the ratio held at 1 us.
tran 2n 4u 0 5n
meas tran rail_held find v(vrail) at=0.95u
meas tran div_held find v(vdiv) at=0.95u
meas tran rail_ramp find v(vrail) at=3u
meas tran div_ramp find v(vdiv) at=3u
let lag_mv = 1000*(rail_ramp - div_ramp*rail_held/div_held)
print lag_mv
.endc
.end
