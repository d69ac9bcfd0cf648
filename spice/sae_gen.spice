* Sense-enable generator

* Skewed SAE_WL predriver
.subckt trip_inv A Y VDD VSS
* 3u releases W1 after the precharge
XP Y A VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
* 16u pulls W1 down for the SAE_WL rise
XN Y A VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1
.ends trip_inv

.subckt sae_gen RD PRE_N DWL_EN_N TRIM2 TRIM1 TRIM0 SAE_WL SAE SAE_N VDD VSS

* Dummy row. It is a row of the array in every part that sets its rise: the
* rows' own enable (DWL_EN_N is EN_N of the row decoder), a select gate like
* the row NAND2, the row driver, and the load of sixteen drawn columns. Its
* select is RD, so it opens only in a read.
XDS RD RD DSEL_N VDD VSS dec_nand2
XDWD DSEL_N DWL_EN_N SAE_WL DWL VDD VSS wl_driver
* wire of 16 drawn columns of wordline (4.6 fF each in the extracted slice)
XCDWL DWL VSS cparasitic c=74f

* Replica column. All sixteen cells of the dummy row pull RBL, which carries
* only the cells, the trim switches, its precharge and the detector, so that
* the detector trips as the far wordline reaches 90% of VDD (9 ps after it
* at tt). A real column's wire, amplifier and off cells on RBL delayed SAE_WL
* by 34 ps at tt, 57 mV of split at code 0.
XRC0 RBL DWL VDD VSS replica_cell
XRC1 RBL DWL VDD VSS replica_cell
XRC2 RBL DWL VDD VSS replica_cell
XRC3 RBL DWL VDD VSS replica_cell
XRC4 RBL DWL VDD VSS replica_cell
XRC5 RBL DWL VDD VSS replica_cell
XRC6 RBL DWL VDD VSS replica_cell
XRC7 RBL DWL VDD VSS replica_cell
XRC8 RBL DWL VDD VSS replica_cell
XRC9 RBL DWL VDD VSS replica_cell
XRC10 RBL DWL VDD VSS replica_cell
XRC11 RBL DWL VDD VSS replica_cell
XRC12 RBL DWL VDD VSS replica_cell
XRC13 RBL DWL VDD VSS replica_cell
XRC14 RBL DWL VDD VSS replica_cell
XRC15 RBL DWL VDD VSS replica_cell
XRPRE RBL RBL PRE_N VDD precharge

* Trim load in quarter units (trim_load, about 15 fF each), four for bit 0,
* eight for bit 1 and fifteen for bit 2. A unit added to RBL slows its edge
* and so the detector as well, so sixteen units for bit 2 made the step from
* code 3 to 4 67 mV at tt, the others 45 to 58 mV.
XTI0 TRIM0 TRIM0_N VDD VSS dec_inv
XTI1 TRIM1 TRIM1_N VDD VSS dec_inv
XTI2 TRIM2 TRIM2_N VDD VSS dec_inv
XT0_0 RBL TRIM0_N VDD VSS trim_load
XT0_1 RBL TRIM0_N VDD VSS trim_load
XT0_2 RBL TRIM0_N VDD VSS trim_load
XT0_3 RBL TRIM0_N VDD VSS trim_load
XT1_0 RBL TRIM1_N VDD VSS trim_load
XT1_1 RBL TRIM1_N VDD VSS trim_load
XT1_2 RBL TRIM1_N VDD VSS trim_load
XT1_3 RBL TRIM1_N VDD VSS trim_load
XT1_4 RBL TRIM1_N VDD VSS trim_load
XT1_5 RBL TRIM1_N VDD VSS trim_load
XT1_6 RBL TRIM1_N VDD VSS trim_load
XT1_7 RBL TRIM1_N VDD VSS trim_load
XT2_0 RBL TRIM2_N VDD VSS trim_load
XT2_1 RBL TRIM2_N VDD VSS trim_load
XT2_2 RBL TRIM2_N VDD VSS trim_load
XT2_3 RBL TRIM2_N VDD VSS trim_load
XT2_4 RBL TRIM2_N VDD VSS trim_load
XT2_5 RBL TRIM2_N VDD VSS trim_load
XT2_6 RBL TRIM2_N VDD VSS trim_load
XT2_7 RBL TRIM2_N VDD VSS trim_load
XT2_8 RBL TRIM2_N VDD VSS trim_load
XT2_9 RBL TRIM2_N VDD VSS trim_load
XT2_10 RBL TRIM2_N VDD VSS trim_load
XT2_11 RBL TRIM2_N VDD VSS trim_load
XT2_12 RBL TRIM2_N VDD VSS trim_load
XT2_13 RBL TRIM2_N VDD VSS trim_load
XT2_14 RBL TRIM2_N VDD VSS trim_load

* Detector and SAE_WL driver. SAE_WL closes the rows and the dummy row, and
* stays high until the precharge refills RBL.
* Only the rising edge of SAE_WL is timed, so both stages are skewed toward
* it, which cut DET to SAE_WL from 74 to 42 ps at tt.
XDET RBL DET VDD VSS det_inv
XW1 DET W1 VDD VSS trip_inv
XW2 W1 SAE_WL VDD VSS sae_inv

* Pulse timer. SAE lasts 1.2 ns at tt and 1.9 ns at ss, and falls 4.1 ns
* after the clock edge at ss, so that it ends before the precharge returns
* at the least clock-high time (4.0 ns, and PRE_N falls 1.1 ns after the
* clock at ss). Five stages held SAE until 5.7 ns at ss.
XDL1 SAE_WL DL1 VDD VSS delay_inv
XDL2 DL1 DL2 VDD VSS delay_inv
XDL3 DL2 DET_DLY_N VDD VSS delay_inv
XPG SAE_WL DET_DLY_N PULSE_N VDD VSS dec_nand2
XPI PULSE_N PULSE VDD VSS dec_inv

* SAE drivers. SAE and SAE_N wait for the dummy row to fall as well, because
* the sense amplifier kicks its inputs by up to 400 mV as it resolves, and
* SAE_N couples into BLB, so either one would be written back into a row that
* is still open. The sense gate is four NAND2s side by side, which take
* 19 ps off the 159 ps from the dummy wordline's fall to SENSE_N at ss.
XDI1 DWL DWL_N VDD VSS dec_inv
XDI2 DWL DWL_N VDD VSS dec_inv
XSE1 PULSE DWL_N SENSE_N VDD VSS dec_nand2
XSE2 PULSE DWL_N SENSE_N VDD VSS dec_nand2
XSE3 PULSE DWL_N SENSE_N VDD VSS dec_nand2
XSE4 PULSE DWL_N SENSE_N VDD VSS dec_nand2
* The SAE chain is sized for the amplifier of the amp branch (tail 4/0.13 um,
* about 10.5 fF of SAE a column). Two mid_inv before the last stage slowed
* SAE's edge so far that the amplifier moved the bitlines before SAE's 50%
* point, and the trim steps at tt spread to 39.9 to 61.2 mV.
XS4 SENSE_N S4 VDD VSS mid_inv
XS5 S4 S5 VDD VSS drv_inv
XS6 S5 SAE VDD VSS drv_inv
XSN1 SENSE_N SN1 VDD VSS mid_inv
XSN2 SN1 SAE_N VDD VSS drv_inv
.ends sae_gen
