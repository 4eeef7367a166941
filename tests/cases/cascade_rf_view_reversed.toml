# ==============================================================================
# cascade_rf_view_reversed.toml: published stages in reverse order
# ==============================================================================
# The RF View stages run backwards, so the mixer comes first. Linear factors
# F = 10^(NF/10) and G = 10^(gain/10), each gain being that of all stages ahead.
#
#   mixer    F = 6.309573, first stage                      6.309573
#   filter   F = 1.258925, (F - 1) / 0.251189             + 1.030801
#   lna      F = 1.412538, (F - 1) / (0.251189 x 0.794328) + 2.067586
#   filter   F = 1.584893, (F - 1) / 12.589254             + 0.046460
#                                                  total F = 9.454420
#   NF   = 10 log10(9.454420) = 9.756 dB (3.826 dB in the published order)
#   gain = -6 - 1 + 18 - 2 = 9.0 dB
#
# No stage gives a P1dB, so the cascade has none.

[expected]
gain_db = 9.0
nf_db   = 9.756

[[block]]
name = "mixer"
tt   = { gain_db = -6.0, nf_db = 8.0 }

[[block]]
name = "filter2"
tt   = { gain_db = -1.0, nf_db = 1.0 }

[[block]]
name = "lna"
tt   = { gain_db = 18.0, nf_db = 1.5 }

[[block]]
name = "filter1"
tt   = { gain_db = -2.0, nf_db = 2.0 }
