# Cells drawn at sizes other than their CDL's. make variants builds each under its own name, with its CDL
# resized to match, and signoff/variants.toml judges them with drc, lvs and lef.

[[variant]]
name = "gu_tgedcvsl_xor2_narrow"
cell = "gu_tgedcvsl_xor2"
about = "Every device at 0.15 um and the foot at 0.3 um, the narrowest that the cell allows."
sizes = {MPP1 = [0.15, 0.13], MPP2 = [0.15, 0.13], MPK1 = [0.15, 0.13], MPK2 = [0.15, 0.13], MNX1 = [0.15, 0.13], MNX2 = [0.15, 0.13], MNT1 = [0.15, 0.13], MNT2 = [0.15, 0.13], MNF = [0.3, 0.13], MTN1 = [0.15, 0.13], MTP1 = [0.15, 0.13], MTN2 = [0.15, 0.13], MTP2 = [0.15, 0.13], MTN3 = [0.15, 0.13], MTP3 = [0.15, 0.13], MTN4 = [0.15, 0.13], MTP4 = [0.15, 0.13], MIN1 = [0.15, 0.13], MIP1 = [0.15, 0.13], MIN2 = [0.15, 0.13], MIP2 = [0.15, 0.13], MSP1 = [0.15, 0.13], MSN1 = [0.15, 0.13], MWP1 = [0.15, 1.0], MWN1 = [0.15, 1.0], MSP2 = [0.15, 0.13], MSN2 = [0.15, 0.13], MWP2 = [0.15, 1.0], MWN2 = [0.15, 1.0]}

[[variant]]
name = "gu_dcvsl_xor2_long_weak_n"
cell = "gu_dcvsl_xor2"
about = "MWN2 at 2.0 um, twice the length of MWP2 above it, so that the poly line joining the two gates must keep to the PMOS gate's length."
sizes = {MWN2 = [0.15, 2.0]}

[[variant]]
name = "gu_dcvsl_xor2_odd_tree"
cell = "gu_dcvsl_xor2"
about = "MN1 at 0.135 um, an odd number of grid steps, so that its gate must still lie inside its column."
sizes = {MN1 = [0.74, 0.135]}

[[variant]]
name = "gu_ac2p_x1_odd"
cell = "gu_ac2p_x1"
about = "Every gate an odd number of grid steps long, and MN2 one step longer than MN1 beside it."
sizes = {MN1 = [0.74, 0.135], MP1 = [1.0, 0.135], MN2 = [0.74, 0.145], MNO = [0.74, 0.135], MPO = [1.0, 0.135], MNK = [0.15, 1.005], MPK = [0.15, 1.005]}

[[variant]]
name = "gu_tgedcvsl_xor2_long_inverter_n"
cell = "gu_tgedcvsl_xor2"
about = "MIN1 at 0.5 um over MIP1 at 0.13 um, so that the line joining them is narrower than MIN1 where the A strap meets it, with odd lengths on MIP2 and MTN1 and MWN2 at 2.0 um."
sizes = {MIN1 = [0.3, 0.5], MIP1 = [0.45, 0.13], MIP2 = [0.45, 0.135], MTN1 = [0.4, 0.145], MWN2 = [0.15, 2.0]}

[[variant]]
name = "gu_dcvsl_xor2_long_sense_n"
cell = "gu_dcvsl_xor2"
about = "MSN1 one grid step longer than MSP1 and 0.5 um wide, so that its gate ends less than Gat_b below the Y contact on the line joining the two."
sizes = {MSN1 = [0.5, 0.135]}

[[variant]]
name = "gu_dcvsl_xor2_long_cross_n"
cell = "gu_dcvsl_xor2"
about = "MNX2 one grid step longer than MPK2, with MPK2 an odd number of steps, so that the Y strap meets the line joining them just above the end of MNX2."
sizes = {MNX2 = [0.6, 0.14], MPK2 = [0.2, 0.135]}

[[variant]]
name = "gu_dcvsl_xor2_long_weak_p"
cell = "gu_dcvsl_xor2"
about = "MWP2 at 1.0 um and 0.7 um wide over MWN2 at 0.13 um, so that its gate ends less than Gat_b above the yns contact on the line joining the two."
sizes = {MWP2 = [0.7, 1.0], MWN2 = [0.15, 0.13]}

[[variant]]
name = "gu_dcvsl_xor2_wide_keeper_p"
cell = "gu_dcvsl_xor2"
about = "MPK1 at 0.2 um and 0.6 um wide over MNX1 at 0.13 um, so that its gate reaches past MNX1 and down beside the MPP1 contact pad."
sizes = {MPK1 = [0.6, 0.2]}

[[variant]]
name = "gu_c2_x1_wide_stack"
cell = "gu_c2_x1"
about = "MN1 and MN2 at 0.74 um, which gave an M1.b marker beside the input pins in the first drawing."
sizes = {MN1 = [0.74, 0.13], MN2 = [0.74, 0.13]}

[[variant]]
name = "gu_c2_x1_narrow"
cell = "gu_c2_x1"
about = "Every device at 0.15 um, where Q of the first drawing had no on-track Via1 landing."
sizes = {MP1 = [0.15, 0.13], MP2 = [0.15, 0.13], MN1 = [0.15, 0.13], MN2 = [0.15, 0.13], MPO = [0.15, 0.13], MNO = [0.15, 0.13], MPK1 = [0.15, 0.13], MPKA = [0.15, 0.13], MPK2 = [0.15, 0.13], MPKB = [0.15, 0.13], MNK1 = [0.15, 0.13], MNKA = [0.15, 0.13], MNK2 = [0.15, 0.13], MNKB = [0.15, 0.13]}

[[variant]]
name = "gu_c2_x1_channel"
cell = "gu_c2_x1"
about = "MPO at 1.13 um beside MNO at 0.74 um, which leaves the channel its least height of 0.39 um."
sizes = {MPO = [1.13, 0.13]}

[[variant]]
name = "gu_c2_x1_odd"
cell = "gu_c2_x1"
about = "Every gate an odd number of grid steps long, the stack one step longer than the keeper beside it, with no padding of the diffusions for it."
sizes = {MP1 = [1.0, 0.145], MP2 = [1.0, 0.135], MN1 = [0.6, 0.145], MN2 = [0.6, 0.135], MPO = [1.0, 0.135], MNO = [0.74, 0.135], MPK1 = [0.15, 0.135], MPKA = [0.15, 0.135], MPK2 = [0.15, 0.135], MPKB = [0.15, 0.135], MNK1 = [0.15, 0.135], MNKA = [0.15, 0.135], MNK2 = [0.15, 0.135], MNKB = [0.15, 0.135]}

[[variant]]
name = "gu_cd2_x1_odd"
cell = "gu_cd2_x1"
about = "Every gate an odd number of grid steps long, with the keeper on DONE one step longer than the output inverter."
sizes = {MNA = [0.6, 0.135], MNAN = [0.6, 0.135], MNB = [0.6, 0.135], MNBN = [0.6, 0.135], MPA = [1.0, 0.135], MPAN = [1.0, 0.135], MPB = [1.0, 0.135], MPBN = [1.0, 0.135], MPO = [1.0, 0.135], MNO = [0.74, 0.135], MPK = [0.15, 0.145], MNK = [0.15, 0.145], MPKA = [0.15, 0.135], MPKAN = [0.15, 0.135], MPKB = [0.15, 0.135], MPKBN = [0.15, 0.135], MNKA = [0.15, 0.135], MNKAN = [0.15, 0.135], MNKB = [0.15, 0.135], MNKBN = [0.15, 0.135]}
