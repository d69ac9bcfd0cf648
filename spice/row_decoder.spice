* Row decoder
.subckt row_decoder A_Q3 A_Q2 A_Q1 A_Q0 WL_EN PRE_N SAE EN_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
XIA0 A_Q0 AN0 VDD VSS dec_inv
XIA1 A_Q1 AN1 VDD VSS dec_inv
XIA2 A_Q2 AN2 VDD VSS dec_inv
XIA3 A_Q3 AN3 VDD VSS dec_inv

* low predecoder
XNL0 AN1 AN0 PLN0 VDD VSS dec_nand2
XNL1 AN1 A_Q0 PLN1 VDD VSS dec_nand2
XNL2 A_Q1 AN0 PLN2 VDD VSS dec_nand2
XNL3 A_Q1 A_Q0 PLN3 VDD VSS dec_nand2
XIL0 PLN0 PL0 VDD VSS dec_inv
XIL1 PLN1 PL1 VDD VSS dec_inv
XIL2 PLN2 PL2 VDD VSS dec_inv
XIL3 PLN3 PL3 VDD VSS dec_inv

* high predecoder
XNH0 AN3 AN2 PHN0 VDD VSS dec_nand2
XNH1 AN3 A_Q2 PHN1 VDD VSS dec_nand2
XNH2 A_Q3 AN2 PHN2 VDD VSS dec_nand2
XNH3 A_Q3 A_Q2 PHN3 VDD VSS dec_nand2
XIH0 PHN0 PH0 VDD VSS dec_inv
XIH1 PHN1 PH1 VDD VSS dec_inv
XIH2 PHN2 PH2 VDD VSS dec_inv
XIH3 PHN3 PH3 VDD VSS dec_inv

* Enable path. Four inverters match the predecoder, so the old row never
* glitches. The NAND2 holds the rows until the precharge is off, because
* PRE_N rises about 60 ps after WL_EN in a read. EN_N also enables the dummy
* row in sae_gen, so the replica starts with the rows and never ahead of them.
XE1 WL_EN EN1 VDD VSS dec_inv
XE2 EN1 EN2 VDD VSS dec_inv
XE3 EN2 EN3 VDD VSS dec_inv
XE4 EN3 EN4 VDD VSS dec_inv
XEG EN4 PRE_N EN_G VDD VSS dec_nand2
XE7 EN_G EN7 VDD VSS mid_inv
XE8 EN7 EN_N VDD VSS drv_inv

* row select and wordline drivers
XR0 PL0 PH0 SEL_N0 VDD VSS dec_nand2
XW0 SEL_N0 EN_N SAE WL0 VDD VSS wl_driver
XR1 PL1 PH0 SEL_N1 VDD VSS dec_nand2
XW1 SEL_N1 EN_N SAE WL1 VDD VSS wl_driver
XR2 PL2 PH0 SEL_N2 VDD VSS dec_nand2
XW2 SEL_N2 EN_N SAE WL2 VDD VSS wl_driver
XR3 PL3 PH0 SEL_N3 VDD VSS dec_nand2
XW3 SEL_N3 EN_N SAE WL3 VDD VSS wl_driver
XR4 PL0 PH1 SEL_N4 VDD VSS dec_nand2
XW4 SEL_N4 EN_N SAE WL4 VDD VSS wl_driver
XR5 PL1 PH1 SEL_N5 VDD VSS dec_nand2
XW5 SEL_N5 EN_N SAE WL5 VDD VSS wl_driver
XR6 PL2 PH1 SEL_N6 VDD VSS dec_nand2
XW6 SEL_N6 EN_N SAE WL6 VDD VSS wl_driver
XR7 PL3 PH1 SEL_N7 VDD VSS dec_nand2
XW7 SEL_N7 EN_N SAE WL7 VDD VSS wl_driver
XR8 PL0 PH2 SEL_N8 VDD VSS dec_nand2
XW8 SEL_N8 EN_N SAE WL8 VDD VSS wl_driver
XR9 PL1 PH2 SEL_N9 VDD VSS dec_nand2
XW9 SEL_N9 EN_N SAE WL9 VDD VSS wl_driver
XR10 PL2 PH2 SEL_N10 VDD VSS dec_nand2
XW10 SEL_N10 EN_N SAE WL10 VDD VSS wl_driver
XR11 PL3 PH2 SEL_N11 VDD VSS dec_nand2
XW11 SEL_N11 EN_N SAE WL11 VDD VSS wl_driver
XR12 PL0 PH3 SEL_N12 VDD VSS dec_nand2
XW12 SEL_N12 EN_N SAE WL12 VDD VSS wl_driver
XR13 PL1 PH3 SEL_N13 VDD VSS dec_nand2
XW13 SEL_N13 EN_N SAE WL13 VDD VSS wl_driver
XR14 PL2 PH3 SEL_N14 VDD VSS dec_nand2
XW14 SEL_N14 EN_N SAE WL14 VDD VSS wl_driver
XR15 PL3 PH3 SEL_N15 VDD VSS dec_nand2
XW15 SEL_N15 EN_N SAE WL15 VDD VSS wl_driver

* estimated wire loads, 32 um of enable and SAE along the drivers
XCEN EN_N VSS cparasitic c=6.4f
XCSAE SAE VSS cparasitic c=6.4f
.ends row_decoder
