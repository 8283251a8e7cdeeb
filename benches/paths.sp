DAPPLE-TRIP word offsets through the divider and input select
.include ../circuits/dt_divider.sp
.include ../circuits/dt_input_select.sp
.include ../circuits/dt_clock_buffer.sp
.include ../circuits/dt_comparator.sp
.include ../circuits/dt_latch.sp

* Staircase, word lines, cal level, stop time and temperature of one run.
* agree.py writes it into the run folder (python3 benches/agree.py --paths --stimulus FOLDER for a sample).
.include paths_stimulus.inc

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* clock, rising edges at 2 ns + 4k ns
vclk clksrc 0 pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n)
rclk clksrc clk 200

* rail from a stiff LDO, bench reference through 1 kOhm, cal from a logic driver
vrail railsrc 0 {vrail}
rrail railsrc vrail 10
vref refsrc 0 {vref}
rref refsrc vref 1k
vcal calsrc 0 {cal_level}
xcal cal calsrc vdd vss sg13g2_buf_1

* front end
xdiv vrail vref vdiv vcalp vrefn vss dt_divider
xsel vdiv vcalp vrefn vref cal inpselect inn vdd vss dt_input_select

* The staircase sits in the inp line after the select, so it reaches the comparator unfiltered.
* vstair comes from the stimulus, between inp and inpselect.

* word lines through logic drivers
xword0 a0 word0 vdd vss sg13g2_buf_1
xword1 a1 word1 vdd vss sg13g2_buf_1
xword2 a2 word2 vdd vss sg13g2_buf_1
xword3 a3 word3 vdd vss sg13g2_buf_1
xword4 a4 word4 vdd vss sg13g2_buf_1
xword5 a5 word5 vdd vss sg13g2_buf_1
xword6 a6 word6 vdd vss sg13g2_buf_1
xword7 a7 word7 vdd vss sg13g2_buf_1

* core
xclk clk clkc clkl vdd vss dt_clock_buffer
xcmp inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip din vdd vss dt_comparator
xlat dip din clkl outp outn vdd vss dt_latch

* next stage
xbp outp_buf outp vdd vss sg13g2_buf_2
xbn outn_buf outn vdd vss sg13g2_buf_2

* Zero in the transient. The ac runs read the source time constant of each node.
iprobediv 0 vdiv dc 0 ac 1
iprobecalp 0 vcalp dc 0 ac 0
iproberefn 0 vrefn dc 0 ac 0

* time steps as in agree.sp
.options method=gear reltol=1e-4
.csparam t_stop={t_stop}
.csparam run_temp={run_temp}
.control
option temp=$&run_temp

* rail and reference at the channel's pins, without the clock
op
let rail_dc = v(vrail)
let ref_dc = v(vref)
print rail_dc
print ref_dc

* source time constants from the -3 dB point of each node's impedance
ac dec 20 100k 1g
let z3 = vm(vdiv)[0]/sqrt(2)
meas ac f_div when vm(vdiv)=$&z3
alter iprobediv acmag=0
alter iprobecalp acmag=1
ac dec 20 100k 1g
let z3 = vm(vcalp)[0]/sqrt(2)
meas ac f_calp when vm(vcalp)=$&z3
alter iprobecalp acmag=0
alter iproberefn acmag=1
ac dec 20 100k 1g
let z3 = vm(vrefn)[0]/sqrt(2)
meas ac f_refn when vm(vrefn)=$&z3

save clk outp outn inn inpselect
tran 20p $&t_stop 0 200p
write paths.raw clk outp outn inn inpselect
quit 0
.endc
.end
