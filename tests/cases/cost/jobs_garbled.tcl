{hold_snm tt_27}
