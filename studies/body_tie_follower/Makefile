TOP := ../..
STUDY_INPUTS := m3_body_tie_to_ground.patch m5_body_tie_to_ground.patch \
	$(TOP)/tests/faults/upper_body_tie_to_ground.patch $(TOP)/layout/assemble.py $(TOP)/signoff/stacked_multiplier.toml

include ../study.mk
