# Known-answer tests of the noise benches' kick analysis
.PHONY: test-noise
test-noise:
	tests/noise/run.sh
