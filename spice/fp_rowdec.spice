* ----------------------------------------------------------------------------------------------------
* fp_rowdec.spice: NAND-NOR row decoder and wordline drivers
* ----------------------------------------------------------------------------------------------------
* Each enable gate carries 16 NOR3 inputs, dummies where fewer are live, so WL, RWL and DWL see one
* delay. The dummy wordline carries a full row's load; DWLF, its far end, goes to the pulse generator.
.subckt fp_rowdec A0 A1 A2 A3 ARE WLEN RSEL0 RSEL1 RSEL2 RSEL3 REN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 DWL DWLF VDD VSS
* complements of the flop outputs (kit inv_1: each drives 2 NAND2 inputs)
XIA0 A0N A0 VDD VSS sg13g2_inv_1
XIA1 A1N A1 VDD VSS sg13g2_inv_1
XIA2 A2N A2 VDD VSS sg13g2_inv_1
XIA3 A3N A3 VDD VSS sg13g2_inv_1
* predecode: line i low when the 2-bit field equals i
XPA0 A0N A1N PAN0 VDD VSS fp_rd_nand2
XPA1 A0 A1N PAN1 VDD VSS fp_rd_nand2
XPA2 A0N A1 PAN2 VDD VSS fp_rd_nand2
XPA3 A0 A1 PAN3 VDD VSS fp_rd_nand2
XPB0 A2N A3N PBN0 VDD VSS fp_rd_nand2
XPB1 A2 A3N PBN1 VDD VSS fp_rd_nand2
XPB2 A2N A3 PBN2 VDD VSS fp_rd_nand2
XPB3 A2 A3 PBN3 VDD VSS fp_rd_nand2
* enable gates: WLEN on pin A in all three (matched)
XEN WLEN ARE EN_N VDD VSS fp_rd_en
XER WLEN REN ER_N VDD VSS fp_rd_en
XED WLEN VDD ED_N VDD VSS fp_rd_en
* array rows: WL(4*j+i) = PA(i) . PB(j) . ARE . WLEN
XR0 PAN0 PBN0 EN_N S0 VDD VSS fp_rd_nor3
XD0 S0 WL0 VDD VSS fp_rd_drv
XR1 PAN1 PBN0 EN_N S1 VDD VSS fp_rd_nor3
XD1 S1 WL1 VDD VSS fp_rd_drv
XR2 PAN2 PBN0 EN_N S2 VDD VSS fp_rd_nor3
XD2 S2 WL2 VDD VSS fp_rd_drv
XR3 PAN3 PBN0 EN_N S3 VDD VSS fp_rd_nor3
XD3 S3 WL3 VDD VSS fp_rd_drv
XR4 PAN0 PBN1 EN_N S4 VDD VSS fp_rd_nor3
XD4 S4 WL4 VDD VSS fp_rd_drv
XR5 PAN1 PBN1 EN_N S5 VDD VSS fp_rd_nor3
XD5 S5 WL5 VDD VSS fp_rd_drv
XR6 PAN2 PBN1 EN_N S6 VDD VSS fp_rd_nor3
XD6 S6 WL6 VDD VSS fp_rd_drv
XR7 PAN3 PBN1 EN_N S7 VDD VSS fp_rd_nor3
XD7 S7 WL7 VDD VSS fp_rd_drv
XR8 PAN0 PBN2 EN_N S8 VDD VSS fp_rd_nor3
XD8 S8 WL8 VDD VSS fp_rd_drv
XR9 PAN1 PBN2 EN_N S9 VDD VSS fp_rd_nor3
XD9 S9 WL9 VDD VSS fp_rd_drv
XR10 PAN2 PBN2 EN_N S10 VDD VSS fp_rd_nor3
XD10 S10 WL10 VDD VSS fp_rd_drv
XR11 PAN3 PBN2 EN_N S11 VDD VSS fp_rd_nor3
XD11 S11 WL11 VDD VSS fp_rd_drv
XR12 PAN0 PBN3 EN_N S12 VDD VSS fp_rd_nor3
XD12 S12 WL12 VDD VSS fp_rd_drv
XR13 PAN1 PBN3 EN_N S13 VDD VSS fp_rd_nor3
XD13 S13 WL13 VDD VSS fp_rd_drv
XR14 PAN2 PBN3 EN_N S14 VDD VSS fp_rd_nor3
XD14 S14 WL14 VDD VSS fp_rd_drv
XR15 PAN3 PBN3 EN_N S15 VDD VSS fp_rd_nor3
XD15 S15 WL15 VDD VSS fp_rd_drv
* replica rows: RSEL(j) complemented by the predecode cell (B at VDD), NOR3 B at VSS as a selected row's
XRS0 RSEL0 VDD RS0N VDD VSS fp_rd_nand2
XRR0 RS0N VSS ER_N SR0 VDD VSS fp_rd_nor3
XRD0 SR0 RWL0 VDD VSS fp_rd_drv
XRS1 RSEL1 VDD RS1N VDD VSS fp_rd_nand2
XRR1 RS1N VSS ER_N SR1 VDD VSS fp_rd_nor3
XRD1 SR1 RWL1 VDD VSS fp_rd_drv
XRS2 RSEL2 VDD RS2N VDD VSS fp_rd_nand2
XRR2 RS2N VSS ER_N SR2 VDD VSS fp_rd_nor3
XRD2 SR2 RWL2 VDD VSS fp_rd_drv
XRS3 RSEL3 VDD RS3N VDD VSS fp_rd_nand2
XRR3 RS3N VSS ER_N SR3 VDD VSS fp_rd_nor3
XRD3 SR3 RWL3 VDD VSS fp_rd_drv
* dummy wordline: NOR3 with A, B at VSS (a selected row), same driver, full row load, no cells
XDR VSS VSS ED_N SD VDD VSS fp_rd_nor3
XDD SD DWL VDD VSS fp_rd_drv
XDL DWL DWLF VDD VSS fp_rd_rowload
* load matching: ER_N and ED_N carry 16 NOR3 C inputs like EN_N (dummies: A and B at VDD, an
* unselected row with both predecode lines high; outputs held low, and two PMOS of the stack off,
* which halves the dummy's standby leakage: 2.1 -> 1.2 nA at ff 85 C)
XMR0 VDD VDD ER_N MR0 VDD VSS fp_rd_nor3
XMR1 VDD VDD ER_N MR1 VDD VSS fp_rd_nor3
XMR2 VDD VDD ER_N MR2 VDD VSS fp_rd_nor3
XMR3 VDD VDD ER_N MR3 VDD VSS fp_rd_nor3
XMR4 VDD VDD ER_N MR4 VDD VSS fp_rd_nor3
XMR5 VDD VDD ER_N MR5 VDD VSS fp_rd_nor3
XMR6 VDD VDD ER_N MR6 VDD VSS fp_rd_nor3
XMR7 VDD VDD ER_N MR7 VDD VSS fp_rd_nor3
XMR8 VDD VDD ER_N MR8 VDD VSS fp_rd_nor3
XMR9 VDD VDD ER_N MR9 VDD VSS fp_rd_nor3
XMR10 VDD VDD ER_N MR10 VDD VSS fp_rd_nor3
XMR11 VDD VDD ER_N MR11 VDD VSS fp_rd_nor3
XMD0 VDD VDD ED_N MD0 VDD VSS fp_rd_nor3
XMD1 VDD VDD ED_N MD1 VDD VSS fp_rd_nor3
XMD2 VDD VDD ED_N MD2 VDD VSS fp_rd_nor3
XMD3 VDD VDD ED_N MD3 VDD VSS fp_rd_nor3
XMD4 VDD VDD ED_N MD4 VDD VSS fp_rd_nor3
XMD5 VDD VDD ED_N MD5 VDD VSS fp_rd_nor3
XMD6 VDD VDD ED_N MD6 VDD VSS fp_rd_nor3
XMD7 VDD VDD ED_N MD7 VDD VSS fp_rd_nor3
XMD8 VDD VDD ED_N MD8 VDD VSS fp_rd_nor3
XMD9 VDD VDD ED_N MD9 VDD VSS fp_rd_nor3
XMD10 VDD VDD ED_N MD10 VDD VSS fp_rd_nor3
XMD11 VDD VDD ED_N MD11 VDD VSS fp_rd_nor3
XMD12 VDD VDD ED_N MD12 VDD VSS fp_rd_nor3
XMD13 VDD VDD ED_N MD13 VDD VSS fp_rd_nor3
XMD14 VDD VDD ED_N MD14 VDD VSS fp_rd_nor3
.ends fp_rowdec
