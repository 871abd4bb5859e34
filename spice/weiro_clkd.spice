.subckt weiro_clkd CLKI CLKD VDD VSS
* The long-channel delay cells slow down with slow NMOS about as much as the
* address path does, so sf_cold keeps the smallest margin.
xrep1 crep1 CLKI VDD VSS sg13g2_dlygate4sd3_1
xrep2 crep2 crep1 VDD VSS sg13g2_dlygate4sd3_1
xrep3 crep3 crep2 VDD VSS sg13g2_dlygate4sd2_1
xrep4 CLKD crep3 VDD VSS sg13g2_dlygate4sd1_1
.ends
