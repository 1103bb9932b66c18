lace clock generator through en changes at many phases of clk and with clk stopped
vsupply vdd 0 {vdd}

* bias current with its source resistance, as in the fixture
ibench vdd ibias 20u
rbench vdd ibias 1meg
xbias ibias en vbn vdd 0 lace_bias

* clock generator with the track-and-hold on track and track_b and the strobe gates of fifteen comparators
xclock clk en track track_b strobe vdd 0 lace_clkgen
vcm cm 0 1.2
rinp cm inp 100
rinn cm inn 100
xth inp inn track track_b hold_p hold_n vdd 0 lace_th
.include include/strobe_load.inc
xload1 strobe vdd 0 strobe_load
xload2 strobe vdd 0 strobe_load
xload3 strobe vdd 0 strobe_load
xload4 strobe vdd 0 strobe_load
xload5 strobe vdd 0 strobe_load
xload6 strobe vdd 0 strobe_load
xload7 strobe vdd 0 strobe_load
xload8 strobe vdd 0 strobe_load
xload9 strobe vdd 0 strobe_load
xload10 strobe vdd 0 strobe_load
xload11 strobe vdd 0 strobe_load
xload12 strobe vdd 0 strobe_load
xload13 strobe vdd 0 strobe_load
xload14 strobe vdd 0 strobe_load
xload15 strobe vdd 0 strobe_load

* estimated wiring of the array, and of vbn, whose tails are in the wake-up bench
cw_hold_p hold_p 0 40f
cw_hold_n hold_n 0 40f
cw_strobe strobe 0 40f
cw_track track 0 15f
cw_track_b track_b 0 15f
cw_vbn vbn 0 40f

* runs
* kind 0: clk at 100 mhz throughout. en falls four times, 1/16, 5/16, 9/16 and 13/16 of a period
* after a rise, and rises 2.625 periods after each fall, 3/16 to 15/16 of a period after a rise.
* kind 1: clk stops and restarts. the bits of case are 1 for clk stopped high, 2 for a stop after
* en changes, 4 for en rising and 8 for a restart 1 us after the stop or the change, in place of
* 50 ns. where en rises, it has fallen 1.3 periods after the first rise, with clk running.
* kind 2: clk at 10 mhz. en falls 0.05 of a period after a rise and rises 2.5 periods later.
.param kind=0 case=0
.param period={kind > 1.5 ? 100n : 10n}
.param phases={kind < 0.5 ? 1 : 0}
.param stopping={kind > 0.5 && kind < 1.5 ? 1 : 0}
.param stop_high={stopping * (case - 2 * floor(case / 2))}
.param stop_after={floor(case / 2) - 2 * floor(case / 4)}
.param en_rises={floor(case / 4) - 2 * floor(case / 8)}
.param restart_delay={floor(case / 8) > 0.5 ? 1u : 50n}

* the first rise of clk is at 5 ns. clk stops high at its third rise where en falls and at its
* fifth where en rises, or stops low at the fall after that rise. where clk stops after en
* changes, en changes 0.3 of a period after the rise before.
.param running={stopping > 0.5 ? 3 + 2 * en_rises - stop_high : 1000}
.param stop={5n + running * period - (1 - stop_high) * period / 2}
.param change={stop_after > 0.5 ? 5n + (1.3 + 2 * en_rises) * period : stop + 100n}
.param restart={stop_after > 0.5 ? stop + restart_delay : change + restart_delay}
.param again={restart + stop_high * period / 2}
.param again_pulses={2 + 3 * en_rises}
.param first={5n + 3.0625 * period}
.param spacing={6.25 * period}
.param en_fall={phases > 0.5 ? 1 : (stopping > 0.5 ? (en_rises > 0.5 ? 5n + 1.3 * period : change) : 5n + 2.05 * period)}
.param en_rise={phases > 0.5 ? 2 : (stopping > 0.5 && en_rises < 0.5 ? 1.5 : (stopping > 0.5 ? change : en_fall + 2.5 * period))}
.param run_end={phases > 0.5 ? first + 3 * spacing + 6.5 * period : (stopping > 0.5 ? again + (again_pulses + 0.5) * period : en_rise + 3 * period)}
.csparam run_end={run_end}

* clk through 50 ohm with 100 ps edges, from three sources in series: the pulses before the stop, clk
* held high through a high stop, and the pulses after the restart
vclk_run clk_run 0 pulse(0 {vdd} 5n 100p 100p {period / 2 - 100p} {period} {running})
vclk_held clk_held clk_run pulse(0 {stop_high * vdd} {stop} 100p 100p {restart - stop - 100p} 1)
vclk_again clk_source clk_held pulse(0 {stopping * vdd} {again} 100p 100p {period / 2 - 100p} {period} {again_pulses})
rclk clk_source clk 50

* en through 1 kohm with 100 ps edges, from two sources in series: the four pulses of kind 0 and
* the one fall and rise of kinds 1 and 2
ven_phases en_phases 0 pulse(0 {-phases * vdd} {first} 100p 100p {2.625 * period - 100p} {spacing} 4)
ven en_source en_phases pwl(0 {vdd} {en_fall} {vdd} {en_fall + 100p} 0 {en_rise} 0 {en_rise + 100p} {vdd})
ren en_source en 1k

.save v(en) v(clk) v(strobe) v(track) v(track_b)
.option klu

* kind 1 runs each stop level and order for either direction of en, with both restart delays
* where the clear can act before clk restarts. the runs at 100 mhz and with clk stopped are
* appended to one file and the 10 mhz run to another. a largest step of 2 ns resolves the clear,
* which no source edge marks, and moved the standby time by 0.64 ns against 1 ns at ss and 85 c.
.control
set appendwrite
alterparam kind=0
reset
tran 0.1n $&run_end 0 2n
wrdata edges.txt v(en) v(clk) v(strobe) v(track) v(track_b)
foreach case 0 8 1 9 2 3 11 4 13 6 7
  alterparam kind=1
  alterparam case=$case
  reset
  tran 0.1n $&run_end 0 2n
  wrdata edges.txt v(en) v(clk) v(strobe) v(track) v(track_b)
end
alterparam kind=2
reset
tran 0.1n $&run_end 0 2n
wrdata slow.txt v(en) v(clk) v(strobe) v(track) v(track_b)
.endc
