PYTHON ?= python3

.PHONY: all gmid headers check clean

all: gmid headers

gmid:
	$(PYTHON) -m ratlaf.gmid --out build/gmid

headers:
	$(PYTHON) -m ratlaf.corners build/headers

clean:
	rm -rf build
