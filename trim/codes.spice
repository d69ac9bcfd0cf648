* Trim codes: hand-set to code 2, the lowest code the production trim returns; the trim procedure that will generate this table is not built yet
* One code for each process row (trim_row: 0 tt, 1 ss, 2 ff, 3 sf, 4 fs).
.param trim_code = {trim_row == 0 ? 2 : trim_row == 1 ? 2 : trim_row == 2 ? 2 : trim_row == 3 ? 2 : 2}

* code bits for the TRIM pins
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4)}
