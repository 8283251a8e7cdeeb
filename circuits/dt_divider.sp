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

* kickback filter, one time constant of 2 Ru and 2.0 pF on every node
* vdiv is compensated, with R_top*C_top = R_bot*C_bot, so it follows the rail ramp without lag.
* C_bot counts about 0.44 pF that the input select and the comparator put on vdiv.
* vcalp and vrefn each carry 2.0 pF with their own share of the select and comparator load.
xctop vrail vdiv cap_cmim w=29.8u l=29.8u
xcbot vdiv vss cap_cmim w=12.3u l=12.3u
xccal vcalp vss cap_cmim w=29.9u l=29.9u
xcref vrefn vss cap_cmim w=32.6u l=32.6u
.ends
