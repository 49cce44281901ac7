# ============================================================================
# snm_cases.tcl    inverter pairs with hand-known noise margins
# ============================================================================
# For piecewise-linear inverters the lobe at QL low is the rectangle
# vol_left..vm_right by vm_left..voh_right, and the lobe at QL high is
# vm_right..voh_left by vol_right..vm_left, so each SNM is the smaller side
# of the smaller rectangle. When one rectangle turns inside out the pair is
# monostable and the SNM is minus the side of the inverted one.
# expect is the hand value in volts, or fail where no figure may come out.

# name                       cell         parameters                 expect
set snm_cases {
    ideal                    snm_pair     {}                         1.650
    skew_low_lobe_small      snm_pair     {vmr 1.20}                 1.200
    skew_high_lobe_small     snm_pair     {vmr 2.10}                 1.200
    disturb_low_lobe_small   snm_pair     {volr 0.30 voll 0.80}      0.850
    disturb_high_lobe_small  snm_pair     {volr 0.80 voll 0.30}      0.850
    below_hold_row           snm_pair     {vmr 0.89}                 0.890
    above_hold_row           snm_pair     {vmr 0.91}                 0.910
    monostable_both          snm_pair     {volr 2.00 voll 2.00}      -0.350
    monostable_high_lost     snm_pair     {volr 2.00}                -0.350
    monostable_low_lost      snm_pair     {voll 2.20}                -0.550
    buffers                  snm_buffers  {}                         fail
    no_node_qr               snm_no_qr    {}                         fail
    no_supply_param          snm_pair     {vdd {}}                   fail
}
