# Production trim and March C- on the macro's transistors, outside CI

TRIM_OUT ?= build/trim-transistors
MARCH_OUT ?= build/march

.PHONY: trim-transistors march

# Trim at tt, one whole-macro run a code
trim-transistors: netlists layout
	$(SIGNOFF) sim signoff/sram16x16.toml trim_transistors --corner tt --out $(TRIM_OUT)

# March C- over every word at tt
march: netlists layout
	$(SIGNOFF) sim signoff/sram16x16.toml march --corner tt --out $(MARCH_OUT)
