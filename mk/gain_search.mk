# the whole-circuit transient of step 1's gain search with the tone and the logic in d_cosim, at tt, outside CI
.PHONY: gain-search

gain-search: all
	signoff sim benches/gain_search.toml gain_search --corner tt --out build/gain_search
