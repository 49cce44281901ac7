sizes {Q1 {w 1.20 l 1.00}} score 0.28 cpu 93.2 wall 93.2
