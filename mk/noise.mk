# Known-answer tests of the DCO noise bench's kick analysis and spectral fit
.PHONY: test-noise
test-noise:
	tests/noise/run.sh
