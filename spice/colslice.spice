* Column slice
.subckt colslice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN D SAE SAE_N Q BL BLB VDD VSS

* bitcells
XCELL0 BL BLB WL0 VDD VSS bitcell
XCELL1 BL BLB WL1 VDD VSS bitcell
XCELL2 BL BLB WL2 VDD VSS bitcell
XCELL3 BL BLB WL3 VDD VSS bitcell
XCELL4 BL BLB WL4 VDD VSS bitcell
XCELL5 BL BLB WL5 VDD VSS bitcell
XCELL6 BL BLB WL6 VDD VSS bitcell
XCELL7 BL BLB WL7 VDD VSS bitcell
XCELL8 BL BLB WL8 VDD VSS bitcell
XCELL9 BL BLB WL9 VDD VSS bitcell
XCELL10 BL BLB WL10 VDD VSS bitcell
XCELL11 BL BLB WL11 VDD VSS bitcell
XCELL12 BL BLB WL12 VDD VSS bitcell
XCELL13 BL BLB WL13 VDD VSS bitcell
XCELL14 BL BLB WL14 VDD VSS bitcell
XCELL15 BL BLB WL15 VDD VSS bitcell

* bitline periphery
XPRE BL BLB PRE_N VDD precharge
XWD BL BLB WEN D VDD VSS write_driver
XSA BL BLB SAE SAE_N Q VDD VSS sense_amp

* Estimated wire loads at 0.2 fF/um: 50 um of bitline, and a 3.5 um column pitch
* on every wire that runs across the slices. A drawn slice drops these.
XCBL BL VSS cparasitic c=10f
XCBLB BLB VSS cparasitic c=10f
XCWL0 WL0 VSS cparasitic c=0.7f
XCWL1 WL1 VSS cparasitic c=0.7f
XCWL2 WL2 VSS cparasitic c=0.7f
XCWL3 WL3 VSS cparasitic c=0.7f
XCWL4 WL4 VSS cparasitic c=0.7f
XCWL5 WL5 VSS cparasitic c=0.7f
XCWL6 WL6 VSS cparasitic c=0.7f
XCWL7 WL7 VSS cparasitic c=0.7f
XCWL8 WL8 VSS cparasitic c=0.7f
XCWL9 WL9 VSS cparasitic c=0.7f
XCWL10 WL10 VSS cparasitic c=0.7f
XCWL11 WL11 VSS cparasitic c=0.7f
XCWL12 WL12 VSS cparasitic c=0.7f
XCWL13 WL13 VSS cparasitic c=0.7f
XCWL14 WL14 VSS cparasitic c=0.7f
XCWL15 WL15 VSS cparasitic c=0.7f
XCPRE_N PRE_N VSS cparasitic c=0.7f
XCWEN WEN VSS cparasitic c=0.7f
XCSAE SAE VSS cparasitic c=0.7f
XCSAE_N SAE_N VSS cparasitic c=0.7f
.ends colslice
