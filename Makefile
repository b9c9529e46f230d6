# Integer-N ring synthesizer

PYTHON ?= python3
CORNER ?= tt

.PHONY: all lock ring loop filter behavioural pytest signoff test plots clean

all: lock

# typical lock on transistors
lock: loop

loop:
	$(PYTHON) benches/loop.py --corner $(CORNER)

ring:
	$(PYTHON) benches/ring.py --corner $(CORNER)

filter:
	$(PYTHON) -m pll.loopfilter

behavioural:
	$(PYTHON) -m pll.spice benches/aid/loop_behavioural.sp --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/pll.toml

# what CI runs
test: pytest signoff

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
