# each part's share of the added noise at tt and ss_hot on the extracted core, outside CI
.PHONY: noise-table

noise-table: all
	signoff sim benches/noise.toml noise --corner tt,ss_hot --out build/noise
	$(PYTHON) benches/noise_table.py --run tt build/noise/spec/noise/tt --run ss_hot build/noise/spec/noise/ss_hot
