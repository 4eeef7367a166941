# ==============================================================================
# cascade_prime_swapped.toml: published stages with mixer ahead of LNA
# ==============================================================================
# The Prime Calculator stages with the LNA and mixer swapped. The IF
# amplifier's gain (10 dB) is chosen here, since the example gives none, and
# enters only the cascade gain.
#
#   mixer         F = 10.000000, first stage              10.000000
#   lna           F =  1.412538, (F - 1) / 31.622777     +  0.013046
#   if amplifier  F = 31.622777, (F - 1) / 3162.277660   +  0.009684
#                                                total F =  10.022730
#   NF   = 10 log10(10.022730) = 10.010 dB (1.796 dB in the published order)
#   gain = 15 + 20 + 10 = 45.0 dB

[expected]
gain_db = 45.0
nf_db   = 10.010

[[block]]
name = "mixer"
tt   = { gain_db = 15.0, nf_db = 10.0 }

[[block]]
name = "lna"
tt   = { gain_db = 20.0, nf_db = 1.5 }

[[block]]
name = "ifamp"
tt   = { gain_db = 10.0, nf_db = 15.0 }
