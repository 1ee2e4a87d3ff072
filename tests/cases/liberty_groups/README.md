# liberty_groups

`dfxtp_4.lib` and `dfrtp_1.lib` are the libraries that `cell_group` wrote, before cell files had
`nextstate_type` and `test_cell`, from the data of `test_cells_without_scan_keys_write_as_before` in
`tests/test_assemble.py` (header `tests/cases/corner/header_tt_025C_1v80.lib` at 25 C, 1.8 V). The test
compares the text written today with them byte for byte.
