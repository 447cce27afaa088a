* ----------------------------------------------------------------------------------------------------
* fp_pulsegen.spice: wordline, write, sense and precharge timing
* ----------------------------------------------------------------------------------------------------
* The read pulse runs from DCKD to DLY, the current-starved line fp_pg_dline set by CODE. SAE rises when
* the dummy wordline's far end (DWLF) falls, so the bitlines are frozen while the StrongARM decides
* (DR-4). A write ends at the CLK fall: WL, then WDE, then PCH_N (DR-1). Only RD or WR starts the line,
* so an idle cycle moves nothing but PCH_N.
.subckt fp_pulsegen CLKI CODE0 CODE1 CODE2 RD WR ARE REN DWLF WLEN WDE_A WDE_R SAE_A SAE_R PCH_N VDD VSS

* --- start
* DCK = CLKI delayed . (RD + WR). The six stacked inverters keep DCK 165-350 ps behind RD and WR (kit
* flop on CLKI, a22oi, inverter) at every corner, for array and replica operations alike, so a stale RD
* falls before DCK in an idle cycle after a read and a read after a write starts on a settled gate. A
* late RD delays DCK itself, so a read after an idle cycle keeps its pulse (notes 3.5).
XS1 CLKI CK1 VDD VSS fp_pg_sinv
XS2 CK1 CK2 VDD VSS fp_pg_sinv
XS3 CK2 CK3 VDD VSS fp_pg_sinv
XS4 CK3 CK4 VDD VSS fp_pg_sinv
XS5 CK4 CK5 VDD VSS fp_pg_sinv
XS6 CK5 CK6 VDD VSS fp_pg_sinv
XSG CK6 RD WR DCK VDD VSS fp_pg_gate
* WLEN's start behind the line's: kit buffers, which set t_pw(0) at every corner
XB1 DCK1 DCK VDD VSS sg13g2_buf_1
XB2 DCKD DCK1 VDD VSS sg13g2_buf_1

* --- pulse width
* The line starts at DCK, ahead of the buffers, so t_pw(0) can be short. Its P sections take the CODE
* bits, its N sections their complements (each bypass is on when its bit is 0).
XC0 C0N CODE0 VDD VSS sg13g2_inv_1
XC1 C1N CODE1 VDD VSS sg13g2_inv_1
XC2 C2N CODE2 VDD VSS sg13g2_inv_1
XDLN DCK CODE0 CODE1 CODE2 C0N C1N C2N DLY VDD VSS fp_pg_dline
XDI DLYN DLY VDD VSS sg13g2_inv_1
* X = RD./DLY + WR ; WLEN = DCKD . CLKI . X (and3_2: three enable NAND2s, ~40 fF)
XX X RD DLYN WR VDD VSS sg13g2_a21o_1
XW WLEN DCKD CLKI X VDD VSS sg13g2_and3_2

* --- dummy-wordline far end
XDT DWLF DWLFN VDD VSS fp_pg_det
* DWLFH = DWLF high for the write enables, held high through a read by WR so that it does not toggle
XDH DWLFH DWLFN WR VDD VSS sg13g2_nand2_1

* --- ARM and its late set
* ARM is set while DWLF is high and cleared while CLKI is low. A pulse too short to lift the dummy
* wordline's far end past the detector never sets it, and the slices would then keep their last
* decision, which fp_cal would take as a read (review table B4). ARM is therefore also set by LATE, one
* delay cell after the pulse has ended: well after DWLF's fall in any read that arms (RV-8), and an
* unarmed read then senses with its wordline off. LATE enters on the ARMB side (o21ai in place of a
* NAND2), so ARM's clear at the CLK fall keeps two stages: a NAND3 in XL1 held SAE 45-100 ps longer.
XL1 ARM DWLFN ARMB VDD VSS sg13g2_nand2_1
XL2 ARMB ARM LATE CLKI VDD VSS sg13g2_o21ai_1
* ENDED = WARM . /WLEN, a level from the pulse's end that the delay cell cannot lose. WLEN is tapped
* through fp_pg_tap, skewed to a low threshold so that a runt WLEN still sets WARM (0.87 V at code 0,
* fs, mismatch sample 1); a kit gate on the line's output (DLY, DLYN) moved t_pw by 5-21 ps.
XWI WLEN WLENN VDD VSS fp_pg_tap
XWM WLENN WLEN CLKI ENDED VDD VSS fp_pg_warm
XLD1 LATE ENDED VDD VSS sg13g2_dlygate4sd3_1

* --- static qualifiers, settled with the flops
XQ1 RDA RD ARE VDD VSS sg13g2_and2_1
XQ2 RDR RD REN VDD VSS sg13g2_and2_1
XQ3 WRA WR ARE VDD VSS sg13g2_and2_1
XQ4 WRR WR REN VDD VSS sg13g2_and2_1

* --- sense enable
* SAE_x = RDx . ARM . /DWLF. RDx . ARM settles when DWLF rises, so only /DWLF is on the path: matched
* NAND2_2 (DWLFN on pin A, next to Y) and inv_4 (16 StrongARM tails, ~40 fF on SAE_A).
XSQ1 RAA RDA ARM VDD VSS sg13g2_and2_1
XSQ2 RAR RDR ARM VDD VSS sg13g2_and2_1
XSA SAEAN DWLFN RAA VDD VSS sg13g2_nand2_2
XSB SAE_A SAEAN VDD VSS sg13g2_inv_4
XSR SAERN DWLFN RAR VDD VSS sg13g2_nand2_2
XSS SAE_R SAERN VDD VSS sg13g2_inv_4

* --- write enable
* WDE_x = WRx . (WLEN + DWLF high): matched O21AI and inv_4 (16 write drivers on WDE_A)
XWA WDEAN WLEN DWLFH WRA VDD VSS sg13g2_o21ai_1
XWB WDE_A WDEAN VDD VSS sg13g2_inv_4
XWR WDERN WLEN DWLFH WRR VDD VSS sg13g2_o21ai_1
XWS WDE_R WDERN VDD VSS sg13g2_inv_4

* --- precharge release
* PCH_N = CLKI + WDE_A + WDE_R, from the enables themselves, so PCH_N falls after them. inv_2 for 17
* precharge gates (~60 fF): its release still leads WLEN by 0.6-1.1 ns.
XP1 PCHI CLKI WDE_A WDE_R VDD VSS sg13g2_nor3_1
XP2 PCH_N PCHI VDD VSS sg13g2_inv_2
.ends fp_pulsegen
