# Start-up deck failed by run-deck on a routine message

run-deck fails a deck whose log has a line starting with doAnalyses, to catch aborted analyses. The start-up deck stops and resumes its transient every 0.5 us until the swing settles, and ngspice prints "doAnalyses: pause requested" at each stop, so the model bench failed the deck at every corner although it had printed its figures.

Fix: that exact line is left out of the check, and every other doAnalyses line still fails the run.
