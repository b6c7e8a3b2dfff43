# Quiet wake-up cases for the wake_spread post-processor
#
# Each channel answers the 2500 e- pulse and every 3000 e- pulse from the first-th on (2 or more
# answers none); the 3000 e- pulses come 19.5 and 21.5 us after enable. drop removes the answer
# to one 3000 e- pulse, low_fires adds an answer to the 1500 e- pulse and high_missed removes the
# one to the 2500 e- pulse. stray adds hits as (rise, fall) in us after enable. vthr - out
# reaches its final value settle_us after enable, and final_mv sets the enabled operating point's
# value (60 mV unless given). expect lists lines that the post-processor must print. A case that
# the post-processor gets wrong keeps its place with a miss line that gives the reason.

[[case]]
name = "worst channel sets first hit and settling"
first = { "10na" = 1, "0na" = 0 }
settle_us = { "10na" = 8.2, "0na" = 12.2 }
expect = ["false_hits = 0", "early_errors = 0", "misses = 0", "wake_us = 21.54", "settle_us = 12.45"]

[[case]]
name = "worst channel in the other order"
first = { "10na" = 0, "0na" = 1 }
settle_us = { "10na" = 14.2, "0na" = 6.2 }
expect = ["wake_us = 21.54", "settle_us = 14.45"]

[[case]]
name = "threshold off at the last sample misses the settling"
settle_us = { "0na" = 19.46 }
expect = ["settle_us = 20.45"]

[[case]]
name = "no answer fails the first hit"
first = { "10na" = 0, "0na" = 2 }
expect = ["wake_us = failed"]

[[case]]
name = "fired low and missed high are errors"
low_fires = ["10na"]
high_missed = ["0na"]
expect = ["early_errors = 2", "false_hits = 1"]

[[case]]
name = "long and false hits are counted"
stray = { "0na" = [[12.2, 12.25], [17.5, 19.0]] }
expect = ["false_hits = 3"]

[[case]]
name = "misses after the first hit are counted"
drop = { "10na" = 1 }
expect = ["misses = 1", "wake_us = 19.54"]

[[case]]
name = "final value comes from the operating point"
final_mv = { "0na" = 64.0 }
expect = ["settle_us = 20.45"]
