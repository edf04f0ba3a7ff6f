# open-items test project
CHECKS := centroid
VIEWS ?= magic

ifeq ($(CHECKS),)
$(error no checks listed: set CHECKS)
endif

.PHONY: all catalogue

all: catalogue

catalogue lib &: build.stamp
	@echo catalogue
