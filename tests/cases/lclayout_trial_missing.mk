CELLS := rhd_dfftg_1 rhd_inv_1 rhd_tap rhd_fill_1
PY := .venv/bin/python

lclayout-trial:
	$(PY) -m layout.lclayout_run rhd_inv_1
	$(PY) -m layout.template rhd_inv_1 --lclayout --out build/trial/gds
	cp build/gds/rhd_tap.gds build/gds/rhd_fill_1.gds build/trial/gds/
	signoff run signoff/rhd.toml --only drc,lvs -D layouts=build/trial/gds
