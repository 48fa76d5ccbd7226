SHELL := bash
CONFIG := signoff/adaptrail.toml
CORNER ?= typ_1p20V_27C
BENCH ?= top_reg

.PHONY: run test unit signoff bench clean

# the whole circuit at typical, printing its figures
run:
	signoff sim $(CONFIG) top_reg --corner typ_1p20V_27C

# measurement tests, then the sign-off over every corner
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; exit $${PIPESTATUS[0]}

# one bench at one corner while designing: make bench BENCH=pump CORNER=slow_1p08V_m20C
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
