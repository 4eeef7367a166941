# ==============================================================================
# cascade_lna_swapped.toml: the two LNA stages in swapped order
# ==============================================================================
# lna2 ahead of lna1, typical targets. In the budget's own order the pair gives
# 15 dB, 4.08 dB and -17.46 dBm.
#
#   NF:  lna2 F = 3.548134, first stage                    3.548134
#        lna1 F = 2.238721, (F - 1) / 3.981072           + 0.311153
#                                                total F = 3.859287
#        NF = 10 log10(3.859287) = 5.865 dB
#
#   P1dB in mW:  1 / 0.199526             =  5.011872
#                3.981072 / 0.063096       = 63.095734
#                                      sum = 68.107607
#        P = 1 / 68.107607 = 0.0146826 mW = -18.332 dBm
#
#   gain = 6 + 9 = 15.0 dB

[expected]
gain_db   = 15.0
nf_db     = 5.865
ip1db_dbm = -18.332

[[block]]
name = "lna2"
tt   = { gain_db = 6.0, nf_db = 5.5, ip1db_dbm = -7.0 }

[[block]]
name = "lna1"
tt   = { gain_db = 9.0, nf_db = 3.5, ip1db_dbm = -12.0 }
