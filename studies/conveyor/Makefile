# candidate conveyors of the topology study, and their bench runs
PYTHON ?= python3
OUT ?= .
COMMITTED ?= .
CLASS_A_SECOND = wfd=3.7 wvn=0.8 lvn=6 wd=32 ld=2 itn=8 tcas=1 wtc=120 ltc=1 wptc=4 lptc=2 mcas=1 cmode=1 ic=3 cc=10 wz=1 lz=4
CLASS_A_ROUND1 = wvb=2 lvb=2 wvcp=1 lvcp=3 ic=5 wfc=10 wm=5 lmo=0.5 wi=20 li=1 wd=20 ld=1 wptc=2 lptc=1 ahuja=2 cc=10 wz=2 lz=1
NETLISTS = class_a_round1.spice class_ab_round1.spice class_a_second.spice class_a_built.spice

.PHONY: candidates check
.DELETE_ON_ERROR:

candidates: $(addprefix $(OUT)/,$(NETLISTS))

$(OUT)/class_a_round1.spice: class_a.py Makefile
	$(PYTHON) class_a.py $@ $(CLASS_A_ROUND1)

$(OUT)/class_ab_round1.spice: class_ab.py class_ab.json
	$(PYTHON) class_ab.py $@ "$$(cat class_ab.json)"

$(OUT)/class_a_second.spice: class_a_second.py Makefile
	$(PYTHON) class_a_second.py $@ $(CLASS_A_SECOND)

$(OUT)/class_a_built.spice: class_a_built.py class_a_built.spice.j2 class_a_built.toml
	$(PYTHON) class_a_built.py $@

# the candidates are written to a scratch folder and compared there, so the committed netlists are never rewritten
check:
	@out=$$(mktemp -d) && trap 'rm -rf "$$out"' EXIT && \
	  $(MAKE) --no-print-directory candidates OUT="$$out" && \
	  $(PYTHON) reproduce.py "$(COMMITTED)" "$$out"
