* sram16x16 macro
.subckt sram16x16 CLK RST_N EN WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 TRIM2 TRIM1 TRIM0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDD VSS

* control
XSEQ CLK RST_N EN WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SAE PRE_N WL_EN RD WEN A_Q3 A_Q2 A_Q1 A_Q0 D_Q15 D_Q14 D_Q13 D_Q12 D_Q11 D_Q10 D_Q9 D_Q8 D_Q7 D_Q6 D_Q5 D_Q4 D_Q3 D_Q2 D_Q1 D_Q0 VDD VSS sequencer

* row decoder and sense-enable generator
XDEC A_Q3 A_Q2 A_Q1 A_Q0 WL_EN PRE_N SAE_WL DWL_EN_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS row_decoder
XSG RD PRE_N DWL_EN_N TRIM2 TRIM1 TRIM0 SAE_WL SAE SAE_N VDD VSS sae_gen

* columns, column 15 at the far end of the wordlines
XCOL0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN D_Q0 SAE SAE_N Q0 BL0 BLB0 VDD VSS colslice
XCOL1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN D_Q1 SAE SAE_N Q1 BL1 BLB1 VDD VSS colslice
XCOL2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN D_Q2 SAE SAE_N Q2 BL2 BLB2 VDD VSS colslice
XCOL3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN D_Q3 SAE SAE_N Q3 BL3 BLB3 VDD VSS colslice
XCOL4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN D_Q4 SAE SAE_N Q4 BL4 BLB4 VDD VSS colslice
XCOL5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN D_Q5 SAE SAE_N Q5 BL5 BLB5 VDD VSS colslice
XCOL6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN D_Q6 SAE SAE_N Q6 BL6 BLB6 VDD VSS colslice
XCOL7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN D_Q7 SAE SAE_N Q7 BL7 BLB7 VDD VSS colslice
XCOL8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN D_Q8 SAE SAE_N Q8 BL8 BLB8 VDD VSS colslice
XCOL9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN D_Q9 SAE SAE_N Q9 BL9 BLB9 VDD VSS colslice
XCOL10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN D_Q10 SAE SAE_N Q10 BL10 BLB10 VDD VSS colslice
XCOL11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN D_Q11 SAE SAE_N Q11 BL11 BLB11 VDD VSS colslice
XCOL12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN D_Q12 SAE SAE_N Q12 BL12 BLB12 VDD VSS colslice
XCOL13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN D_Q13 SAE SAE_N Q13 BL13 BLB13 VDD VSS colslice
XCOL14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN D_Q14 SAE SAE_N Q14 BL14 BLB14 VDD VSS colslice
XCOL15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN D_Q15 SAE SAE_N Q15 BL15 BLB15 VDD VSS colslice
.ends sram16x16
