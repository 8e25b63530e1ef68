# Known-answer tests of the DCO noise bench and the divider noise bench
.PHONY: test-noise
test-noise:
	tests/noise/run.sh
