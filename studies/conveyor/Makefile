# candidate conveyors of the topology study, and their bench runs
PYTHON ?= python3
CLASS_A_ROUND1 = wvb=2 lvb=2 wvcp=1 lvcp=3 ic=5 wfc=10 wm=5 lmo=0.5 wi=20 li=1 wd=20 ld=1 wptc=2 lptc=1 ahuja=2 cc=10 wz=2 lz=1

.PHONY: candidates

candidates: class_a_round1.spice class_ab_round1.spice

class_a_round1.spice: class_a.py Makefile
	$(PYTHON) class_a.py $@ $(CLASS_A_ROUND1)

class_ab_round1.spice: class_ab.py class_ab.json
	$(PYTHON) class_ab.py $@ "$$(cat class_ab.json)"
