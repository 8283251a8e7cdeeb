DAPPLE-TRIP unit offset Monte Carlo, 200 units at the integration operating point
* Written by benches/unit_mc_deck.py; edit that script, not this deck.
.include ../circuits/dt_comparator.sp

* supplies, tail on, both inputs on the reference
vdd vdd 0 {vdd}
vss vss 0 0
vclkc clkc 0 {vdd}
vinp inp 0 {vref}
vinn inn 0 {vref}

* dip and din level at mid-integration, from unit_mc_bias.inc written by unit_mc.py
.include unit_mc_bias.inc
vmid mid 0 {vmid}
.csparam vdd_level={vdd}
.csparam vinp_up={vref+0.5m}
.csparam vinn_down={vref-0.5m}

* word lines, shared by every copy
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
va4 a4 0 0
va5 a5 0 0
va6 a6 0 0
va7 a7 0 0

* 25 comparators, each unit and its drain switch its own mismatch draw
xcmp1 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip1 din1 vdd vss dt_comparator
vdip1 mid dip1 0
vdin1 mid din1 0
xcmp2 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip2 din2 vdd vss dt_comparator
vdip2 mid dip2 0
vdin2 mid din2 0
xcmp3 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip3 din3 vdd vss dt_comparator
vdip3 mid dip3 0
vdin3 mid din3 0
xcmp4 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip4 din4 vdd vss dt_comparator
vdip4 mid dip4 0
vdin4 mid din4 0
xcmp5 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip5 din5 vdd vss dt_comparator
vdip5 mid dip5 0
vdin5 mid din5 0
xcmp6 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip6 din6 vdd vss dt_comparator
vdip6 mid dip6 0
vdin6 mid din6 0
xcmp7 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip7 din7 vdd vss dt_comparator
vdip7 mid dip7 0
vdin7 mid din7 0
xcmp8 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip8 din8 vdd vss dt_comparator
vdip8 mid dip8 0
vdin8 mid din8 0
xcmp9 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip9 din9 vdd vss dt_comparator
vdip9 mid dip9 0
vdin9 mid din9 0
xcmp10 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip10 din10 vdd vss dt_comparator
vdip10 mid dip10 0
vdin10 mid din10 0
xcmp11 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip11 din11 vdd vss dt_comparator
vdip11 mid dip11 0
vdin11 mid din11 0
xcmp12 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip12 din12 vdd vss dt_comparator
vdip12 mid dip12 0
vdin12 mid din12 0
xcmp13 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip13 din13 vdd vss dt_comparator
vdip13 mid dip13 0
vdin13 mid din13 0
xcmp14 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip14 din14 vdd vss dt_comparator
vdip14 mid dip14 0
vdin14 mid din14 0
xcmp15 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip15 din15 vdd vss dt_comparator
vdip15 mid dip15 0
vdin15 mid din15 0
xcmp16 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip16 din16 vdd vss dt_comparator
vdip16 mid dip16 0
vdin16 mid din16 0
xcmp17 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip17 din17 vdd vss dt_comparator
vdip17 mid dip17 0
vdin17 mid din17 0
xcmp18 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip18 din18 vdd vss dt_comparator
vdip18 mid dip18 0
vdin18 mid din18 0
xcmp19 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip19 din19 vdd vss dt_comparator
vdip19 mid dip19 0
vdin19 mid din19 0
xcmp20 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip20 din20 vdd vss dt_comparator
vdip20 mid dip20 0
vdin20 mid din20 0
xcmp21 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip21 din21 vdd vss dt_comparator
vdip21 mid dip21 0
vdin21 mid din21 0
xcmp22 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip22 din22 vdd vss dt_comparator
vdip22 mid dip22 0
vdin22 mid din22 0
xcmp23 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip23 din23 vdd vss dt_comparator
vdip23 mid dip23 0
vdin23 mid din23 0
xcmp24 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip24 din24 vdd vss dt_comparator
vdip24 mid dip24 0
vdin24 mid din24 0
xcmp25 inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip25 din25 vdd vss dt_comparator
vdip25 mid dip25 0
vdin25 mid din25 0

* KLU gave the same currents to seven digits in half the run time of the default solver
.options klu

.control
* one unit alone on dip, so each copy's dip current is that unit's
alter va0 $&vdd_level
op
write unit0.raw i(vdip1) i(vdip2) i(vdip3) i(vdip4) i(vdip5) i(vdip6) i(vdip7) i(vdip8) i(vdip9) i(vdip10) i(vdip11) i(vdip12) i(vdip13) i(vdip14) i(vdip15) i(vdip16) i(vdip17) i(vdip18) i(vdip19) i(vdip20) i(vdip21) i(vdip22) i(vdip23) i(vdip24) i(vdip25)
alter va0 0
alter va1 $&vdd_level
op
write unit1.raw i(vdip1) i(vdip2) i(vdip3) i(vdip4) i(vdip5) i(vdip6) i(vdip7) i(vdip8) i(vdip9) i(vdip10) i(vdip11) i(vdip12) i(vdip13) i(vdip14) i(vdip15) i(vdip16) i(vdip17) i(vdip18) i(vdip19) i(vdip20) i(vdip21) i(vdip22) i(vdip23) i(vdip24) i(vdip25)
alter va1 0
alter va2 $&vdd_level
op
write unit2.raw i(vdip1) i(vdip2) i(vdip3) i(vdip4) i(vdip5) i(vdip6) i(vdip7) i(vdip8) i(vdip9) i(vdip10) i(vdip11) i(vdip12) i(vdip13) i(vdip14) i(vdip15) i(vdip16) i(vdip17) i(vdip18) i(vdip19) i(vdip20) i(vdip21) i(vdip22) i(vdip23) i(vdip24) i(vdip25)
alter va2 0
alter va3 $&vdd_level
op
write unit3.raw i(vdip1) i(vdip2) i(vdip3) i(vdip4) i(vdip5) i(vdip6) i(vdip7) i(vdip8) i(vdip9) i(vdip10) i(vdip11) i(vdip12) i(vdip13) i(vdip14) i(vdip15) i(vdip16) i(vdip17) i(vdip18) i(vdip19) i(vdip20) i(vdip21) i(vdip22) i(vdip23) i(vdip24) i(vdip25)
alter va3 0
alter va4 $&vdd_level
op
write unit4.raw i(vdip1) i(vdip2) i(vdip3) i(vdip4) i(vdip5) i(vdip6) i(vdip7) i(vdip8) i(vdip9) i(vdip10) i(vdip11) i(vdip12) i(vdip13) i(vdip14) i(vdip15) i(vdip16) i(vdip17) i(vdip18) i(vdip19) i(vdip20) i(vdip21) i(vdip22) i(vdip23) i(vdip24) i(vdip25)
alter va4 0
alter va5 $&vdd_level
op
write unit5.raw i(vdip1) i(vdip2) i(vdip3) i(vdip4) i(vdip5) i(vdip6) i(vdip7) i(vdip8) i(vdip9) i(vdip10) i(vdip11) i(vdip12) i(vdip13) i(vdip14) i(vdip15) i(vdip16) i(vdip17) i(vdip18) i(vdip19) i(vdip20) i(vdip21) i(vdip22) i(vdip23) i(vdip24) i(vdip25)
alter va5 0
alter va6 $&vdd_level
op
write unit6.raw i(vdip1) i(vdip2) i(vdip3) i(vdip4) i(vdip5) i(vdip6) i(vdip7) i(vdip8) i(vdip9) i(vdip10) i(vdip11) i(vdip12) i(vdip13) i(vdip14) i(vdip15) i(vdip16) i(vdip17) i(vdip18) i(vdip19) i(vdip20) i(vdip21) i(vdip22) i(vdip23) i(vdip24) i(vdip25)
alter va6 0
alter va7 $&vdd_level
op
write unit7.raw i(vdip1) i(vdip2) i(vdip3) i(vdip4) i(vdip5) i(vdip6) i(vdip7) i(vdip8) i(vdip9) i(vdip10) i(vdip11) i(vdip12) i(vdip13) i(vdip14) i(vdip15) i(vdip16) i(vdip17) i(vdip18) i(vdip19) i(vdip20) i(vdip21) i(vdip22) i(vdip23) i(vdip24) i(vdip25)
alter va7 0

* word 00001111, then 1 mV of differential input, for the units' transconductance
alter va0 $&vdd_level
alter va1 $&vdd_level
alter va2 $&vdd_level
alter va3 $&vdd_level
op
write balanced.raw i(vdip1) i(vdip2) i(vdip3) i(vdip4) i(vdip5) i(vdip6) i(vdip7) i(vdip8) i(vdip9) i(vdip10) i(vdip11) i(vdip12) i(vdip13) i(vdip14) i(vdip15) i(vdip16) i(vdip17) i(vdip18) i(vdip19) i(vdip20) i(vdip21) i(vdip22) i(vdip23) i(vdip24) i(vdip25)
alter vinp $&vinp_up
alter vinn $&vinn_down
op
write tilted.raw i(vdip1) i(vdip2) i(vdip3) i(vdip4) i(vdip5) i(vdip6) i(vdip7) i(vdip8) i(vdip9) i(vdip10) i(vdip11) i(vdip12) i(vdip13) i(vdip14) i(vdip15) i(vdip16) i(vdip17) i(vdip18) i(vdip19) i(vdip20) i(vdip21) i(vdip22) i(vdip23) i(vdip24) i(vdip25)
quit 0
.endc
.end
