* DAPPLE-TRIP rail divider and reference replicas
.subckt dt_divider vrail vref vdiv vcalp vrefn vss

* rail string, 3 units over 6
* Unit 2u x 88u, 11.4 kOhm. Its 176 um2 gives 0.11 % per unit (1.5 %um over sqrt(WL)) and
* about 0.027 % on the ratio. Nine units draw 8.8 uA from 0.9 V, and 9.8 uA at bcs and -40 C.
* The 35 Ohm head at 2u is the same in every unit, so it does not move the ratio.
xr1 vrail s1 vss rppd w=2u l=88u
xr2 s1 s2 vss rppd w=2u l=88u
xr3 s2 vdiv vss rppd w=2u l=88u
xr4 vdiv s4 vss rppd w=2u l=88u
xr5 s4 s5 vss rppd w=2u l=88u
xr6 s5 s6 vss rppd w=2u l=88u
xr7 s6 s7 vss rppd w=2u l=88u
xr8 s7 s8 vss rppd w=2u l=88u
xr9 s8 vss vss rppd w=2u l=88u

* replica arms, 2 units each
* Same unit as the string, so vcalp and vrefn have the 2 Ru source resistance of vdiv.
xr10 vref c1 vss rppd w=2u l=88u
xr11 c1 vcalp vss rppd w=2u l=88u
xr12 vref n1 vss rppd w=2u l=88u
xr13 n1 vrefn vss rppd w=2u l=88u

* end dummies
* Both terminals on vss, so LVS drops them.
xrd1 vss vss vss rppd w=2u l=88u
xrd2 vss vss vss rppd w=2u l=88u

* kickback filter, one time constant of about 60 ns on every node
* vdiv is compensated, with R_top*C_top = R_bot*C_bot, so it follows the rail ramp without lag.
* C_bot is the 0.88 pF that the input select and the comparator put on vdiv, its differential filter
* included, so no capacitor of its own. vrefn carries the same 2.63 pF to AC ground. vcalp is
* joined to vrefn in calibration, and its 2.23 pF gives the pair the same time constant through
* the 1 kOhm of the reference.
xctop vrail vdiv cap_cmim w=34.2u l=34.2u
xccal vcalp vss cap_cmim w=38.5u l=38.5u
xcref vrefn vss cap_cmim w=34.5u l=34.5u
.ends
