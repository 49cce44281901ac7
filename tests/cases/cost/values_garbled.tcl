{tt_27 hold_snm {Q1 {w 0.90 l 1.00}}} 0.25
{tt_27 hold_snm
