* ----------------------------------------------------------------------------------------------------
* fp_pulsegen.spice: wordline, write, sense and precharge timing
* ----------------------------------------------------------------------------------------------------
* The read pulse runs from DCKD to DLY, the current-starved line fp_pg_dline set by CODE. SAE rises when
* the dummy wordline's far end (DWLF) falls, so the bitlines are frozen while the StrongARM decides
* (DR-4). A write ends at the CLK fall: WL, then WDE, then PCH_N (DR-1).
.subckt fp_pulsegen CLKI CODE0 CODE1 CODE2 RD WR ARE REN DWLF WLEN WDE_A WDE_R SAE_A SAE_R PCH_N VDD VSS
* --- decoder-matching start: DCK rises one kit flop clock-to-Q after CLKI, cleared at CLKI fall
XTH HI VDD VSS sg13g2_tiehi
XTL LO VDD VSS sg13g2_tielo
XFT DCK0 CLKI HI RSTB VDD VSS sg13g2_dfrbpq_1
* DCK waits for RD and WR: the gates of the ARE -> RD path (and4, a22oi, inv) and two buffers for the
* clock gate ahead of the retiming flops. Without them a read after an idle cycle lost its pulse, RD
* rising after the line had started (recal bench at tt).
XMA MA DCK0 HI HI HI VDD VSS sg13g2_and4_1
XMB MBN MA HI LO LO VDD VSS sg13g2_a22oi_1
XMC MC MBN VDD VSS sg13g2_inv_1
XMD MD MC VDD VSS sg13g2_buf_1
XME DCK MD VDD VSS sg13g2_buf_1
* RSTB = /(/CLKI . DCK): a reset pulse after CLKI falls, released long before the next rise
XRS RSTB CLKI DCK VDD VSS sg13g2_nand2b_1
* two kit buffers: the gates between the flops and RD/WR/ARE/REN (and the address complement inverter)
XB1 DCK1 DCK VDD VSS sg13g2_buf_1
XB2 DCKD DCK1 VDD VSS sg13g2_buf_1
* --- pulse width: the line starts at DCK (before the buffers) so t_pw(0) can be short; its P sections
* take the CODE bits, its N sections their complements (each bypass is on when its bit is 0)
XC0 C0N CODE0 VDD VSS sg13g2_inv_1
XC1 C1N CODE1 VDD VSS sg13g2_inv_1
XC2 C2N CODE2 VDD VSS sg13g2_inv_1
XDLN DCK CODE0 CODE1 CODE2 C0N C1N C2N DLY VDD VSS fp_pg_dline
XDI DLYN DLY VDD VSS sg13g2_inv_1
* X = RD./DLY + WR ; WLEN = DCKD . CLKI . X (and3_2: WLEN drives three enable NAND2s, ~40 fF)
XX X RD DLYN WR VDD VSS sg13g2_a21o_1
XW WLEN DCKD CLKI X VDD VSS sg13g2_and3_2
* --- dummy-wordline far end: low-threshold detector
XDT DWLF DWLFN VDD VSS fp_pg_det
XDH DWLFH DWLFN VDD VSS sg13g2_inv_1
* ARM: NAND latch, set while DWLF is high, cleared while CLKI is low. A pulse too short to lift the
* dummy wordline's far end past the detector never sets it, and the slices would then keep their last
* decision, which fp_cal would take as a read (review table B4); so ARM is also set (LATE) two delay
* cells after the pulse has ended: well after DWLF's fall in any read that arms, and an unarmed
* read then senses with its wordline off. LATE enters on the ARMB side (o21ai in place of a NAND2), so
* ARM's clear at the CLK fall keeps its two stages: a NAND3 in XL1 held SAE 45-100 ps longer after it.
XL1 ARM DWLFN ARMB VDD VSS sg13g2_nand2_1
XL2 ARMB ARM LATE CLKI VDD VSS sg13g2_o21ai_1
* WARM: NAND latch, set while WLEN is high, cleared while CLKI is low; ENDED = WARM . /WLEN is then a
* level from the pulse's end, which the delay cells cannot lose. WLEN is tapped through fp_pg_tap, an
* inverter skewed to a low threshold so that a runt WLEN still sets WARM (0.87 V at code 0, fs,
* mismatch sample 1), with an input of about 1 fF against WLEN's 40 fF: a kit gate on the line's
* output (DLY, DLYN) moved t_pw by 5-21 ps, one input on DCKD, DCK or X 3-8 ps.
XWI WLEN WLENN VDD VSS fp_pg_tap
XW1 WARM WLENN WARMB VDD VSS sg13g2_nand2_1
XW2 WARMB CLKI WARM VDD VSS sg13g2_nand2_1
XWE ENDED WARM WLENN VDD VSS sg13g2_and2_1
XLD1 ENDD1 ENDED VDD VSS sg13g2_dlygate4sd3_1
XLD2 LATE ENDD1 VDD VSS sg13g2_dlygate4sd3_1
* --- static qualifiers (settled with the flops, long before WLEN): read / write of the array / replica
XQ1 RDA RD ARE VDD VSS sg13g2_and2_1
XQ2 RDR RD REN VDD VSS sg13g2_and2_1
XQ3 WRA WR ARE VDD VSS sg13g2_and2_1
XQ4 WRR WR REN VDD VSS sg13g2_and2_1
* --- sense enable: SAE_x = RDx . ARM . /DWLF; RDx . ARM settles when DWLF rises, so only /DWLF is on the
* path: matched NAND2_2 (DWLFN on pin A, next to Y) + inv_4 (16 StrongARM tails ~40 fF on SAE_A)
XSQ1 RAA RDA ARM VDD VSS sg13g2_and2_1
XSQ2 RAR RDR ARM VDD VSS sg13g2_and2_1
XSA SAEAN DWLFN RAA VDD VSS sg13g2_nand2_2
XSB SAE_A SAEAN VDD VSS sg13g2_inv_4
XSR SAERN DWLFN RAR VDD VSS sg13g2_nand2_2
XSS SAE_R SAERN VDD VSS sg13g2_inv_4
* --- write enable: WDE_x = WRx . (WLEN + DWLF high), matched O21AI + inv_4 (16 write drivers on WDE_A)
XWA WDEAN WLEN DWLFH WRA VDD VSS sg13g2_o21ai_1
XWB WDE_A WDEAN VDD VSS sg13g2_inv_4
XWR WDERN WLEN DWLFH WRR VDD VSS sg13g2_o21ai_1
XWS WDE_R WDERN VDD VSS sg13g2_inv_4
* --- precharge release: PCH_N = CLKI + WDE_A + WDE_R, from the enables themselves, so PCH_N falls after
* them (17 slices' precharge PMOS, ~60 fF: inv_4)
XP1 PCHI CLKI WDE_A WDE_R VDD VSS sg13g2_nor3_1
XP2 PCH_N PCHI VDD VSS sg13g2_inv_4
.ends fp_pulsegen
