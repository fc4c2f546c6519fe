# Datasheet from the last sign-off run

.PHONY: datasheet

# Name the run on the command line, for example make datasheet RUN="clean-clone .ci/run of <date>, commit <hash>"
datasheet:
	$(if $(strip $(RUN)),,$(error RUN is empty: name the sign-off run whose figures go into the datasheet))
	$(PYTHON) doc/make_datasheet.py --signoff build/signoff --run "$(RUN)"
