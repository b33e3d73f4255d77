# Hardening checks

The hardening deck `rhd_hardening.drc` (rules RH.GR.a to RH.CS.b) and the spacing script `spacing.py` are not built yet. Their rows are in `signoff/pending`.
