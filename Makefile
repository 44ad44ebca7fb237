# ----------------------------------------------------------------------------
# Makefile : lane, tests, layout, channel and plots of the DQ byte slice
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
CORNER  ?= typical

export PDK ?= ihp-sg13g2

.PHONY: requirements lane test pytest signoff layout layout-plot channel plots model-parameters ami ibis logic trace offset offset-200 flow launch flow-plot clean

# ---- pinned Python packages, into the Python that runs everything below ----
# Both set-up commands start here, so that a fresh machine needs no other step.
requirements:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# ---- main job: the transistor lane at one corner ----
lane: requirements layout
	$(SIGNOFF) sim signoff/dqbyte.toml lane --corner $(CORNER)

# ---- what CI runs: the tests, then every configuration, failing at the end ----
# The tests and the short configurations run beside the byte's own, whose
# lanes set the wall time, and their logs are printed once they end.
test: requirements
	@mkdir -p build; status=0; \
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$tests || status=1; echo "==== pytest"; cat build/pytest.log; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whatever the verdict of another, and the target
# fails at the end if any of them ended other than PASS or OPEN.
MAIN_CONFIG  = signoff/dqbyte.toml
SIDE_CONFIGS = $(filter-out $(MAIN_CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

signoff: layout
	@mkdir -p build; rm -f build/signoff-*.log.status; failed=""; \
	for config in $(SIDE_CONFIGS); do \
	    log=build/signoff-$$(basename $$config .toml).log; \
	    { $(SIGNOFF) run $$config > $$log 2>&1; echo $$? > $$log.status; } & \
	done; \
	for config in $(MAIN_CONFIG) $(SIDE_CONFIGS); do \
	    log=build/signoff-$$(basename $$config .toml).log; \
	    echo "==== signoff run $$config"; \
	    if [ $$config = $(MAIN_CONFIG) ]; then \
	        { $(SIGNOFF) run $$config; echo $$? > $$log.status; } 2>&1 | tee $$log; \
	    else \
	        wait; cat $$log; \
	    fi; \
	    if [ "$$(cat $$log.status)" != 0 ] || ! tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)'; then \
	        failed="$$failed $$config"; \
	    fi; \
	done; \
	if [ -n "$$failed" ]; then echo "==== signoff failed:$$failed"; exit 1; fi

# ---- drawn slicer ----
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/rx_slicer.py

layout-plot: layout
	KLAYOUT_PYTHONPATH=$(CURDIR) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r doc/plots/slicer_layout.py

# ---- generated views ----
channel:
	$(PYTHON) -m channel.build_channel --touchstone build/channel_dq.s6p
	$(PYTHON) -m channel.netlist_ac --plot doc/plots/channel_loss.png

plots:
	$(PYTHON) -m doc.plots.make_plots

# ---- model parameters from the model bench at each corner ----
# signoff sim empties its folder first, so the copy fails unless this run wrote the file;
# its exit status is not used, because rows still pending make it non-zero.
model-parameters: layout
	@set -e; for corner in typical slow fast; do \
	    $(SIGNOFF) sim signoff/dqbyte.toml model --corner $$corner --out build/model-$$corner || true; \
	    cp build/model-$$corner/spec/model/$$corner/parameters.json model/parameters/$$corner.json; \
	done

# ---- receiver AMI library: header and .ami from the model parameters and the logic's
# training on them, then g++ beside the .ibs and its load check ----
ami:
	$(PYTHON) -m ibis.ami_generate
	$(PYTHON) -m ibis.ami

# ---- logic: closed-loop bench on the model, training trace ----
logic:
	$(SIGNOFF) sim signoff/dqbyte.toml logic --corner typical

trace:
	rm -f build/logic_train/typical.json
	$(PYTHON) -m doc.plots.training_trace

# ---- logic through the stock OpenROAD flow, timed at slow, typical and fast ----
flow:
	$(SIGNOFF) sim signoff/dqbyte.toml flow --corner typical --out build/flow-sim

# ---- launch times of the routed write ports for the lane, from one flow run ----
# As above, the copy fails unless this run wrote the file; its exit status is
# not used, because the comparison with the file being replaced may fail.
launch:
	$(SIGNOFF) sim signoff/dqbyte.toml flow --corner typical --out build/flow-sim || true
	cp build/flow-sim/spec/flow/typical/launch.json flow/launch.json

flow-plot:
	KLAYOUT_PYTHONPATH=$(CURDIR) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r doc/plots/flow_layout.py

# ---- residual slicer offset: the CI's 20 mismatch samples, or 200 ----
offset:
	$(SIGNOFF) sim signoff/dqbyte.toml offset --corner typical -j 2 --out build/offset-20
	cat build/offset-20/spec/table.md

offset-200:
	$(SIGNOFF) sim signoff/dqbyte.toml offset --corner typical --samples 200 -j 2 --out build/offset-200
	cat build/offset-200/spec/table.md

# ---- IBIS view from the ibis bench at each corner ----
# As above, each run must have written its tables; its exit status is not used,
# because the comparison with the file being replaced may fail.
ibis:
	@set -e; for corner in typical slow fast; do \
	    $(SIGNOFF) sim signoff/dqbyte.toml ibis --corner $$corner --out build/ibis-$$corner || true; \
	    test -f build/ibis-$$corner/spec/ibis/$$corner/tables.json; \
	done
	$(PYTHON) -m ibis.generate

clean:
	rm -rf build
