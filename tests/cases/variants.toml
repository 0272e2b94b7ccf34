# Cells drawn at sizes other than their CDL's. make variants builds each under its own name, with its CDL
# resized to match, and signoff/variants.toml judges them with drc, lvs and lef.

[[variant]]
name = "gu_tgedcvsl_xor2_narrow"
cell = "gu_tgedcvsl_xor2"
about = "Every device at 0.15 um and the foot at 0.3 um, the narrowest that the cell allows."
sizes = {MPP1 = [0.15, 0.13], MPP2 = [0.15, 0.13], MPK1 = [0.15, 0.13], MPK2 = [0.15, 0.13], MNX1 = [0.15, 0.13], MNX2 = [0.15, 0.13], MNT1 = [0.15, 0.13], MNT2 = [0.15, 0.13], MNF = [0.3, 0.13], MTN1 = [0.15, 0.13], MTP1 = [0.15, 0.13], MTN2 = [0.15, 0.13], MTP2 = [0.15, 0.13], MTN3 = [0.15, 0.13], MTP3 = [0.15, 0.13], MTN4 = [0.15, 0.13], MTP4 = [0.15, 0.13], MIN1 = [0.15, 0.13], MIP1 = [0.15, 0.13], MIN2 = [0.15, 0.13], MIP2 = [0.15, 0.13], MSP1 = [0.15, 0.13], MSN1 = [0.15, 0.13], MWP1 = [0.15, 1.0], MWN1 = [0.15, 1.0], MSP2 = [0.15, 0.13], MSN2 = [0.15, 0.13], MWP2 = [0.15, 1.0], MWN2 = [0.15, 1.0]}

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
