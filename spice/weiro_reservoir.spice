.subckt weiro_reservoir VBN VBP VDD VSS
* The common-gate and restore devices take gate charge from VBN and VBP whenever
* their bitlines are written to VSS or restored. About 35 pF of MOS capacitance on
* each line keeps that kick near 20 mV, so the slow bias loop only trims the level.
xcapn0 VSS VBN VSS VSS sg13_lv_nmos w=50u l=5u ng=10
xcapn1 VSS VBN VSS VSS sg13_lv_nmos w=50u l=5u ng=10
xcapn2 VSS VBN VSS VSS sg13_lv_nmos w=50u l=5u ng=10
xcapn3 VSS VBN VSS VSS sg13_lv_nmos w=50u l=5u ng=10
xcapn4 VSS VBN VSS VSS sg13_lv_nmos w=50u l=5u ng=10
xcapn5 VSS VBN VSS VSS sg13_lv_nmos w=50u l=5u ng=10
xcapn6 VSS VBN VSS VSS sg13_lv_nmos w=50u l=5u ng=10
xcapn7 VSS VBN VSS VSS sg13_lv_nmos w=50u l=5u ng=10
xcapn8 VSS VBN VSS VSS sg13_lv_nmos w=50u l=5u ng=10
xcapp0 VDD VBP VDD VDD sg13_lv_pmos w=50u l=5u ng=10
xcapp1 VDD VBP VDD VDD sg13_lv_pmos w=50u l=5u ng=10
xcapp2 VDD VBP VDD VDD sg13_lv_pmos w=50u l=5u ng=10
xcapp3 VDD VBP VDD VDD sg13_lv_pmos w=50u l=5u ng=10
xcapp4 VDD VBP VDD VDD sg13_lv_pmos w=50u l=5u ng=10
xcapp5 VDD VBP VDD VDD sg13_lv_pmos w=50u l=5u ng=10
xcapp6 VDD VBP VDD VDD sg13_lv_pmos w=50u l=5u ng=10
xcapp7 VDD VBP VDD VDD sg13_lv_pmos w=50u l=5u ng=10
xcapp8 VDD VBP VDD VDD sg13_lv_pmos w=50u l=5u ng=10
.ends weiro_reservoir
