#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# tolerance.sh    numeric comparison shared by the tests
# ----------------------------------------------------------------------------

# true when VALUE lies within TOLERANCE of WANT
within() {
    awk -v value="$1" -v want="$2" -v tolerance="$3" \
        'BEGIN { difference = value - want; if (difference < 0) difference = -difference; exit !(difference <= tolerance) }'
}
