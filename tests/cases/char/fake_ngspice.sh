#!/bin/sh
# Stands in for ngspice in the command-line cases and reads no deck. With
# OMBER_TEST_TRACE set, it notes each deck and what omber-char had printed by then.
if [ -n "$OMBER_TEST_TRACE" ]; then
    {
        echo "deck $2"
        cat "$OMBER_TEST_STDOUT"
    } >> "$OMBER_TEST_TRACE"
fi
exit 0
