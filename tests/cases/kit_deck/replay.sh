#!/bin/sh
# stands in for ngspice: prints the stored output that KIT_DECK_REPLAY names
cat "$KIT_DECK_REPLAY"
