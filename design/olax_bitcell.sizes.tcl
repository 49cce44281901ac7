# ============================================================================
# olax_bitcell.sizes.tcl    first bit cell sizing, set by hand
# ============================================================================
# A starting point taken from a schematic probe, kept until `olax size`
# exists. That tool's output replaces this file whole.
# Channel lengths near 1 um hold the 150 C leakage row; a 1.0/0.5 um NFET
# alone leaks about 2.4 nA at ff and 150 C.

# device  W (um)  L (um)
set olax_bitcell_sizes {
    Q1      {w 1.00   l 1.00}
    Q2      {w 0.42   l 1.00}
    Q3      {w 0.42   l 1.00}
    Q4      {w 0.42   l 1.00}
    Q5      {w 0.42   l 1.00}
}
