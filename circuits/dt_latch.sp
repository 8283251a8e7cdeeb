* DAPPLE-TRIP latch stage and output SR latch
.subckt dt_latch dip din clkl outp outn vdd vss

* tail, on while clkl is low
xtail vl clkl vdd vdd sg13_lv_pmos w=24u l=0.13u ng=3

* cross-coupled pair, lp rises when inp wins
* Fingers stay at 8 um or less, because the model loses drive on a single wide finger.
xlp_p lp ln vl vdd sg13_lv_pmos w=24u l=0.26u ng=4   ; its length mismatch led at 0.13 um
xln_p ln lp vl vdd sg13_lv_pmos w=24u l=0.26u ng=4
xlp_n lp ln vss vss sg13_lv_nmos w=6u l=0.13u
xln_n ln lp vss vss sg13_lv_nmos w=6u l=0.13u

* inputs, hold lp/ln low until dip or din falls
xip lp dip vss vss sg13_lv_nmos w=6u l=0.2u
xin ln din vss vss sg13_lv_nmos w=6u l=0.2u

* Cross-coupled dummies, drain and source on the opposite node, so that dip and din each see
* about the same coupling from lp and from ln. Half the input width matches the inputs' overlap
* once lp or ln has risen. Full width fed the latch back into dip and din and raised the input kick fivefold.
xkp ln dip ln vss sg13_lv_nmos w=3u l=0.2u
xkn lp din lp vss sg13_lv_nmos w=3u l=0.2u

* wire estimates
cw_lp lp vss 1.5f
cw_ln ln vss 1.5f

* buffers, keep the SR latch load off lp and ln
xbp_n lpb lp vss vss sg13_lv_nmos w=1u l=0.13u
xbp_p lpb lp vdd vdd sg13_lv_pmos w=2u l=0.13u
xbn_n lnb ln vss vss sg13_lv_nmos w=1u l=0.13u
xbn_p lnb ln vdd vdd sg13_lv_pmos w=2u l=0.13u

* NAND SR latch, the winning side pulls up through one PMOS
xsp_a outp lpb vdd vdd sg13_lv_pmos w=2u l=0.13u
xsp_b outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u
xsn_a outp lpb sp1 vss sg13_lv_nmos w=2u l=0.13u
xsn_b sp1 outn vss vss sg13_lv_nmos w=2u l=0.13u
xrp_a outn lnb vdd vdd sg13_lv_pmos w=2u l=0.13u
xrp_b outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u
xrn_a outn lnb sn1 vss sg13_lv_nmos w=2u l=0.13u
xrn_b sn1 outp vss vss sg13_lv_nmos w=2u l=0.13u
.ends
