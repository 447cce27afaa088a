* ----------------------------------------------------------------------------------------------------
* fp_replica.spice: calibration replica column
* ----------------------------------------------------------------------------------------------------
* Sixteen cells on one pair with the wire load of an array column. Dummies xd0..xd11 hold 0 on RBLB, so
* their leakage works against the replica read. The active cells xa0..xa3 sit at the far end and hold 0
* on RBL, so the pull-up driving QB is aged (DR-7). Each RWL carries a full array row's load.
.subckt fp_replica RWL0 RWL1 RWL2 RWL3 RBL RBLB VDD VSS
xd0 RBL RBLB VSS VDD VSS fp_dcell
xd1 rbl_1 rblb_1 VSS VDD VSS fp_dcell
xd2 rbl_2 rblb_2 VSS VDD VSS fp_dcell
xd3 rbl_3 rblb_3 VSS VDD VSS fp_dcell
xd4 rbl_4 rblb_4 VSS VDD VSS fp_dcell
xd5 rbl_5 rblb_5 VSS VDD VSS fp_dcell
xd6 rbl_6 rblb_6 VSS VDD VSS fp_dcell
xd7 rbl_7 rblb_7 VSS VDD VSS fp_dcell
xd8 rbl_8 rblb_8 VSS VDD VSS fp_dcell
xd9 rbl_9 rblb_9 VSS VDD VSS fp_dcell
xd10 rbl_10 rblb_10 VSS VDD VSS fp_dcell
xd11 rbl_11 rblb_11 VSS VDD VSS fp_dcell
xa0 rbl_12 rblb_12 RWL0 VDD VSS fp_cell age_qb=0.05
xrl0 RWL0 rwlf0 VDD VSS fp_rowload
xa1 rbl_13 rblb_13 RWL1 VDD VSS fp_cell age_qb=0.05
xrl1 RWL1 rwlf1 VDD VSS fp_rowload
xa2 rbl_14 rblb_14 RWL2 VDD VSS fp_cell age_qb=0.05
xrl2 RWL2 rwlf2 VDD VSS fp_rowload
xa3 rbl_15 rblb_15 RWL3 VDD VSS fp_cell age_qb=0.05
xrl3 RWL3 rwlf3 VDD VSS fp_rowload
* bitline wires
xcb0 RBL VSS cparasitic c=0.42f
xcbb0 RBLB VSS cparasitic c=0.42f
xcb1 rbl_1 VSS cparasitic c=0.42f
xcbb1 rblb_1 VSS cparasitic c=0.42f
xcb2 rbl_2 VSS cparasitic c=0.42f
xcbb2 rblb_2 VSS cparasitic c=0.42f
xcb3 rbl_3 VSS cparasitic c=0.42f
xcbb3 rblb_3 VSS cparasitic c=0.42f
xcb4 rbl_4 VSS cparasitic c=0.42f
xcbb4 rblb_4 VSS cparasitic c=0.42f
xcb5 rbl_5 VSS cparasitic c=0.42f
xcbb5 rblb_5 VSS cparasitic c=0.42f
xcb6 rbl_6 VSS cparasitic c=0.42f
xcbb6 rblb_6 VSS cparasitic c=0.42f
xcb7 rbl_7 VSS cparasitic c=0.42f
xcbb7 rblb_7 VSS cparasitic c=0.42f
xcb8 rbl_8 VSS cparasitic c=0.42f
xcbb8 rblb_8 VSS cparasitic c=0.42f
xcb9 rbl_9 VSS cparasitic c=0.42f
xcbb9 rblb_9 VSS cparasitic c=0.42f
xcb10 rbl_10 VSS cparasitic c=0.42f
xcbb10 rblb_10 VSS cparasitic c=0.42f
xcb11 rbl_11 VSS cparasitic c=0.42f
xcbb11 rblb_11 VSS cparasitic c=0.42f
xcb12 rbl_12 VSS cparasitic c=0.42f
xcbb12 rblb_12 VSS cparasitic c=0.42f
xcb13 rbl_13 VSS cparasitic c=0.42f
xcbb13 rblb_13 VSS cparasitic c=0.42f
xcb14 rbl_14 VSS cparasitic c=0.42f
xcbb14 rblb_14 VSS cparasitic c=0.42f
xcb15 rbl_15 VSS cparasitic c=0.42f
xcbb15 rblb_15 VSS cparasitic c=0.42f
xrb0 RBL rbl_1 Rparasitic r=4.8
xrbb0 RBLB rblb_1 Rparasitic r=4.8
xrb1 rbl_1 rbl_2 Rparasitic r=4.8
xrbb1 rblb_1 rblb_2 Rparasitic r=4.8
xrb2 rbl_2 rbl_3 Rparasitic r=4.8
xrbb2 rblb_2 rblb_3 Rparasitic r=4.8
xrb3 rbl_3 rbl_4 Rparasitic r=4.8
xrbb3 rblb_3 rblb_4 Rparasitic r=4.8
xrb4 rbl_4 rbl_5 Rparasitic r=4.8
xrbb4 rblb_4 rblb_5 Rparasitic r=4.8
xrb5 rbl_5 rbl_6 Rparasitic r=4.8
xrbb5 rblb_5 rblb_6 Rparasitic r=4.8
xrb6 rbl_6 rbl_7 Rparasitic r=4.8
xrbb6 rblb_6 rblb_7 Rparasitic r=4.8
xrb7 rbl_7 rbl_8 Rparasitic r=4.8
xrbb7 rblb_7 rblb_8 Rparasitic r=4.8
xrb8 rbl_8 rbl_9 Rparasitic r=4.8
xrbb8 rblb_8 rblb_9 Rparasitic r=4.8
xrb9 rbl_9 rbl_10 Rparasitic r=4.8
xrbb9 rblb_9 rblb_10 Rparasitic r=4.8
xrb10 rbl_10 rbl_11 Rparasitic r=4.8
xrbb10 rblb_10 rblb_11 Rparasitic r=4.8
xrb11 rbl_11 rbl_12 Rparasitic r=4.8
xrbb11 rblb_11 rblb_12 Rparasitic r=4.8
xrb12 rbl_12 rbl_13 Rparasitic r=4.8
xrbb12 rblb_12 rblb_13 Rparasitic r=4.8
xrb13 rbl_13 rbl_14 Rparasitic r=4.8
xrbb13 rblb_13 rblb_14 Rparasitic r=4.8
xrb14 rbl_14 rbl_15 Rparasitic r=4.8
xrbb14 rblb_14 rblb_15 Rparasitic r=4.8
.ends fp_replica
