* Rawpi top level: loop, interpolator, output buffer, logic clock and level shifters

.subckt rawpi clkp clkn iref rst_n cp_en preset band0 band1 band2 sela0 sela1 selb0 selb1
+ cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15
+ sclkp sclkn clk_logic samp1 samp2 samp3 samp4 vmon_hi vmon_lo vctrl vdda vddl vss

* LEVEL SHIFTERS
xls_en cp_en en enb vddl vdda vss ls
xls_preset preset hpreset hpresetb vddl vdda vss ls
xls_band0 band0 hband0 hbandb0 vddl vdda vss ls
xls_band1 band1 hband1 hbandb1 vddl vdda vss ls
xls_band2 band2 hband2 hbandb2 vddl vdda vss ls
xls_sela0 sela0 hsela0 hselab0 vddl vdda vss ls
xls_sela1 sela1 hsela1 hselab1 vddl vdda vss ls
xls_selb0 selb0 hselb0 hselbb0 vddl vdda vss ls
xls_selb1 selb1 hselb1 hselbb1 vddl vdda vss ls
xls_cell0 cell0 hcell0 hcellb0 vddl vdda vss ls
xls_cell1 cell1 hcell1 hcellb1 vddl vdda vss ls
xls_cell2 cell2 hcell2 hcellb2 vddl vdda vss ls
xls_cell3 cell3 hcell3 hcellb3 vddl vdda vss ls
xls_cell4 cell4 hcell4 hcellb4 vddl vdda vss ls
xls_cell5 cell5 hcell5 hcellb5 vddl vdda vss ls
xls_cell6 cell6 hcell6 hcellb6 vddl vdda vss ls
xls_cell7 cell7 hcell7 hcellb7 vddl vdda vss ls
xls_cell8 cell8 hcell8 hcellb8 vddl vdda vss ls
xls_cell9 cell9 hcell9 hcellb9 vddl vdda vss ls
xls_cell10 cell10 hcell10 hcellb10 vddl vdda vss ls
xls_cell11 cell11 hcell11 hcellb11 vddl vdda vss ls
xls_cell12 cell12 hcell12 hcellb12 vddl vdda vss ls
xls_cell13 cell13 hcell13 hcellb13 vddl vdda vss ls
xls_cell14 cell14 hcell14 hcellb14 vddl vdda vss ls
xls_cell15 cell15 hcell15 hcellb15 vddl vdda vss ls

* LOOP
xloop clkp clkn iref en enb hpreset hpresetb hband0 hband1 hband2 hsela0 hsela1 hselb0 hselb1
+ ap an bp bn auxp auxn samp1 samp2 samp3 samp4 vmon_hi vmon_lo vctrl vbn vdda vddl vss loop

* SAMPLING CLOCK
xpi ap an bp bn hcell0 hcell1 hcell2 hcell3 hcell4 hcell5 hcell6 hcell7 hcell8 hcell9 hcell10 hcell11 hcell12 hcell13 hcell14 hcell15 pip pin vbn vdda vss pi
* estimated wire: interpolator to buffer
cpip pip vss 10f
cpin pin vss 10f
xobuf pip pin sclkp sclkn hpreset vbn vdda vss obuf

* LOGIC CLOCK
xdiv2a auxp auxn d2p d2n vbn vdda vss div2
xdiv2b d2p d2n d4p d4n vbn vdda vss div2
xc2c d4p d4n d4 vbn vdda vddl vss c2c
xdiv8 d4 clk_logic rst_n vddl vss div8
.ends rawpi
