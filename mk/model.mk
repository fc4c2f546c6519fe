# Model records too long for sign-off

MODEL_CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: linearity

# INL and DNL of the 9-bit pipeline at every corner, from the model on each corner's block runs
linearity: rtl layout
	@for corner in $(MODEL_CORNERS); do \
		echo "== linearity at $$corner"; \
		$(SIGNOFF) sim signoff/model_checks.toml linearity --corner $$corner --out build/linearity/$$corner || exit 1; \
	done
