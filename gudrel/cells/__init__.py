from gudrel.cells import gu_ac2p_x1, gu_c2_x1, gu_cd2_x1, gu_dcvsl_xor2, gu_tgedcvsl_xor2

PCELLS = {
    "gu_c2_x1": gu_c2_x1.GuC2X1,
    "gu_dcvsl_xor2": gu_dcvsl_xor2.GuDcvslXor2,
    "gu_tgedcvsl_xor2": gu_tgedcvsl_xor2.GuTgedcvslXor2,
    "gu_ac2p_x1": gu_ac2p_x1.GuAc2pX1,
    "gu_cd2_x1": gu_cd2_x1.GuCd2X1,
}
DRAW = {
    "gu_c2_x1": gu_c2_x1.draw,
    "gu_dcvsl_xor2": gu_dcvsl_xor2.draw,
    "gu_tgedcvsl_xor2": gu_tgedcvsl_xor2.draw,
    "gu_ac2p_x1": gu_ac2p_x1.draw,
    "gu_cd2_x1": gu_cd2_x1.draw,
}
