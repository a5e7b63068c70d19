PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSING_CORNERS := ff_hot ff_wcs ss_bcs_hot
CROSSING_BENCHES := func power stab startup psrr thd noise model adc
CROSSING_SAMPLED := ac trim
CROSSING_BLOCKS := bias_op lshift_tran vtoi_dc itov_ac ladder_ac

.PHONY: all deps response plots layout-plot gmid gds unit signoff test crossings model-mismatch tone tone-plot adc clean

all: response

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

response: deps
	$(PYTHON) -m hoyladder.response --corner tt

# refreshes the committed plot
plots: deps
	$(PYTHON) -m hoyladder.response --corner tt --plot doc/response.png --trim-plot doc/trim_codes.png \
	  --noise-plot doc/noise_spectrum.png

gmid: deps
	$(PYTHON) -m hoyladder.gmid

gds: deps
	$(PYTHON) layout/integ2.py build/gds/integ2.gds

# refreshes the committed picture of the drawn cell
layout-plot: gds
	$(PYTHON) layout/picture.py build/gds/integ2.gds doc/integ2_layout.png

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: gds
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit signoff

# outside CI: every bench that a row of signoff/hoyladder.toml reads, at each crossing corner, then each block's
# shortest deck; the corners run side by side, each in its own folder build/crossings/CORNER with CROSSING_JOBS cores
CROSSING_JOBS ?= 2
# user and system time of each signoff sim and its ngspice runs; the files of a run give no CPU time here, because
# signoff writes the next run's folder while the one before it still runs
TIMED := /usr/bin/time -a
crossings: gds
	@status=0; \
	$(MAKE) --no-print-directory -O -k -j $(words $(CROSSING_CORNERS)) $(addprefix crossing-,$(CROSSING_CORNERS)) \
	  || status=1; \
	$(PYTHON) -m hoyladder.tables --crossings \
	  $(foreach corner,$(CROSSING_CORNERS),$(addprefix build/crossings/$(corner)/,$(CROSSING_BENCHES) $(CROSSING_SAMPLED))) \
	  || status=1; \
	echo "| bench | CPU minutes |"; echo "|---|---|"; \
	awk 'NF == 5 { cpu[$$2] += $$4 + $$5; all += $$4 + $$5 } \
	  END { for (bench in cpu) printf "| %s | %.1f |\n", bench, cpu[bench] / 60 | "sort"; close("sort"); \
	    printf "| all | %.1f |\n", all / 60 }' \
	  $(addsuffix /cpu.txt,$(addprefix build/crossings/,$(CROSSING_CORNERS))); \
	exit $$status

# adc keeps its CI set. signoff sim judges every row at the corner it is given, power too, so an exit that its
# missed rows explain is left to the closing table, which judges only the rows bound at every corner.
crossing-%:
	@rm -rf build/crossings/$*; mkdir -p build/crossings/$*
	@status=0; corner=$*; dir=build/crossings/$$corner; \
	echo "$$corner started $$(date -u '+%F %T') UTC"; \
	for bench in $(CROSSING_BENCHES) $(CROSSING_SAMPLED); do \
	  case " $(CROSSING_SAMPLED) " in *" $$bench "*) samples="--samples 8";; *) samples="";; esac; \
	  $(TIMED) -o $$dir/cpu.txt -f "$$corner $$bench %e %U %S" env ADC_SET=ci \
	    signoff sim benches/crossings.toml $$bench --corner $$corner $$samples -j $(CROSSING_JOBS) \
	    --out $$dir/$$bench > $$dir/$$bench.log 2>&1; code=$$?; \
	  grep -E '^row ' $$dir/$$bench.log | sed "s/^/$$corner /"; \
	  if [ $$code -ne 0 ] && grep -qE '^row [^,]+, missed ' $$dir/$$bench.log \
	      && ! grep -E '^row ' $$dir/$$bench.log | grep -qvE '^row [^,]+, (met|missed|measured) '; then \
	    echo "$$corner $$bench: signoff sim exit $$code for the missed rows above, judged in the closing table"; \
	  elif [ $$code -ne 0 ]; then \
	    echo "$$corner $$bench FAILED (signoff sim exit $$code), end of $$dir/$$bench.log:"; \
	    grep -vE '^row ' $$dir/$$bench.log | tail -n 15 | sed "s/^/  /"; status=1; \
	  fi; \
	done; \
	for deck in $(CROSSING_BLOCKS); do \
	  if $(TIMED) -o $$dir/cpu.txt -f "$$corner $$deck %e %U %S" \
	      $(PYTHON) -m hoyladder.spice benches/blocks/$$deck.sp --corner $$corner --out $$dir/$$deck \
	      > $$dir/$$deck.log 2>&1 && grep -qE '^[A-Za-z0-9_]+ += ' $$dir/$$deck.log; then \
	    echo "$$corner $$deck ran"; \
	  else \
	    echo "$$corner $$deck FAILED, end of $$dir/$$deck.log:"; tail -n 15 $$dir/$$deck.log | sed "s/^/  /"; status=1; \
	  fi; \
	done; \
	echo "$$corner finished $$(date -u '+%F %T') UTC"; exit $$status

# outside CI: the model's block runs in 8 mismatch samples at one corner
MODEL_CORNER ?= tt
model-mismatch: gds
	@mkdir -p build/model_mismatch
	signoff sim benches/model_mismatch.toml spread --corner $(MODEL_CORNER) --samples 8 -j $(CROSSING_JOBS) \
	  --out build/model_mismatch/$(MODEL_CORNER) > build/model_mismatch/$(MODEL_CORNER).log 2>&1; status=$$?; \
	cat build/model_mismatch/$(MODEL_CORNER).log; exit $$status

# outside CI: full-scale tones through the ladder model at one corner, with the static transfers from DC sweeps;
# tone-plot refreshes the committed spectrum
TONE_CORNER ?= tt
# empty for the model's own noise spectrum, or a white density in nV/sqrt(Hz)
TONE_DENSITY_NV ?=
tone: gds
	@mkdir -p build/tone
	TONE_DENSITY_NV=$(TONE_DENSITY_NV) signoff sim benches/tone.toml tone --corner $(TONE_CORNER) --samples 0 -j 1 \
	  --out build/tone/$(TONE_CORNER) > build/tone/$(TONE_CORNER).log 2>&1; status=$$?; \
	cat build/tone/$(TONE_CORNER).log; find build/tone/$(TONE_CORNER) -name command.log -exec cat {} \; ; \
	find build/tone/$(TONE_CORNER) -name tone_spectrum.png -exec cp {} build/tone_spectrum.png \; ; exit $$status

tone-plot: tone
	cp build/tone_spectrum.png doc/tone_spectrum.png

# outside CI: the adc bench at one corner with every tone, reset case and range, or another of its sets (ADC_SET=20m);
# CI runs its edge tone in the 20 MHz range
ADC_CORNER ?= tt
ADC_SET ?= full
adc: gds
	@mkdir -p build/adc
	ADC_SET=$(ADC_SET) signoff sim signoff/hoyladder.toml adc --corner $(ADC_CORNER) --samples 0 -j 1 \
	  --out build/adc/$(ADC_CORNER) > build/adc/$(ADC_CORNER).log 2>&1; status=$$?; \
	cat build/adc/$(ADC_CORNER).log; find build/adc/$(ADC_CORNER) -name command.log -exec cat {} \; ; exit $$status

clean:
	rm -rf build
