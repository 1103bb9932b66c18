lace decision time at 5 mV overdrive, and the hold test
.param period=10n
.include include/fixture.inc
.include include/decision.inc
