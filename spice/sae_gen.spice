* Sense-enable generator
.subckt sae_gen RD PRE_N DWL_EN_N TRIM2 TRIM1 TRIM0 SAE_WL SAE SAE_N VDD VSS

* Dummy wordline. It starts from the rows' own enable path, a fixed lead ahead
* of the rows (DWL_EN_N), and only in a read (RD).
XIRD RD RD_N VDD VSS dec_inv
XDWD RD_N DWL_EN_N SAE_WL DWL VDD VSS wl_driver
* wire of 16 drawn columns of wordline (3.45 fF each in the extracted slice)
XCDWL DWL VSS cparasitic c=55f

* Replica column. Three cells pull RBL to mid-rail 210 ps after DWL rises at
* tt. One cell took 520 ps, and its slow edge made the detector lag 88 ps at
* tt but only 23 ps at ff, so SAE_WL had to come about 60 ps after the far
* wordline's 90% point at tt to stay after it at ff. Sixteen cells load RBL,
* as in a real column, and sixteen gates load DWL.
XRC0 RBL DWL VDD VSS replica_cell
XRC1 RBL DWL VDD VSS replica_cell
XRC2 RBL DWL VDD VSS replica_cell
XRC3 DBL DWL VDD VSS replica_cell
XRC4 DBL DWL VDD VSS replica_cell
XRC5 DBL DWL VDD VSS replica_cell
XRC6 DBL DWL VDD VSS replica_cell
XRC7 DBL DWL VDD VSS replica_cell
XRC8 DBL DWL VDD VSS replica_cell
XRC9 DBL DWL VDD VSS replica_cell
XRC10 DBL DWL VDD VSS replica_cell
XRC11 DBL DWL VDD VSS replica_cell
XRC12 DBL DWL VDD VSS replica_cell
XRC13 DBL DWL VDD VSS replica_cell
XRC14 DBL DWL VDD VSS replica_cell
XRC15 DBL DWL VDD VSS replica_cell
XRO1 RBL VSS VDD VSS replica_cell
XRO2 RBL VSS VDD VSS replica_cell
XRO3 RBL VSS VDD VSS replica_cell
XRO4 RBL VSS VDD VSS replica_cell
XRO5 RBL VSS VDD VSS replica_cell
XRO6 RBL VSS VDD VSS replica_cell
XRO7 RBL VSS VDD VSS replica_cell
XRO8 RBL VSS VDD VSS replica_cell
XRO9 RBL VSS VDD VSS replica_cell
XRO10 RBL VSS VDD VSS replica_cell
XRO11 RBL VSS VDD VSS replica_cell
XRO12 RBL VSS VDD VSS replica_cell
XRO13 RBL VSS VDD VSS replica_cell
XRPRE RBL RBL PRE_N VDD precharge
XDPRE DBL DBL PRE_N VDD precharge
XRSA RBL VDD VSS VDD RSA_Q VDD VSS sense_amp
* wire of a drawn bitline, the mean of BL and BLB in the extracted slice
XCRBL RBL VSS cparasitic c=25f

* Binary-weighted trim load. One unit (trim_load, about 9 fF) adds 46 to 59 mV
* of split at tt against three cells.
XTI0 TRIM0 TRIM0_N VDD VSS dec_inv
XTI1 TRIM1 TRIM1_N VDD VSS dec_inv
XTI2 TRIM2 TRIM2_N VDD VSS dec_inv
XT0 RBL TRIM0_N VDD VSS trim_load
XT1A RBL TRIM1_N VDD VSS trim_load
XT1B RBL TRIM1_N VDD VSS trim_load
XT2A RBL TRIM2_N VDD VSS trim_load
XT2B RBL TRIM2_N VDD VSS trim_load
XT2C RBL TRIM2_N VDD VSS trim_load
XT2D RBL TRIM2_N VDD VSS trim_load

* detector and pulse timer
XDET RBL DET VDD VSS det_inv
XDL1 DET DL1 VDD VSS delay_inv
XDL2 DL1 DL2 VDD VSS delay_inv
XDL3 DL2 DL3 VDD VSS delay_inv
XDL4 DL3 DL4 VDD VSS delay_inv
XDL5 DL4 DET_DLY_N VDD VSS delay_inv
XPG DET DET_DLY_N PULSE_N VDD VSS dec_nand2

* SAE drivers. SAE_WL closes the wordlines. SAE and SAE_N wait for the dummy
* wordline to fall as well, because the sense amplifier kicks its inputs by up
* to 400 mV as it resolves, and SAE_N couples into BLB, so either one would be
* written back into a row that is still open.
XS1 PULSE_N S1 VDD VSS dec_inv
XS2 S1 S2 VDD VSS mid_inv
XS3 S2 SAE_WL VDD VSS drv_inv
XDI DWL DWL_N VDD VSS dec_inv
XSE SAE_WL DWL_N SENSE_N VDD VSS dec_nand2
XS4 SENSE_N S4 VDD VSS mid_inv
XS5 S4 S5 VDD VSS drv_inv
XS6 S5 SAE VDD VSS sae_inv
XSN1 SENSE_N SN1 VDD VSS mid_inv
XSN2 SN1 SAE_N VDD VSS drv_inv
.ends sae_gen
