#!/bin/sh
# ngspice stand-in: replays the answer that a test left in the run folder
[ -f fake.dat ] && cp fake.dat logic.dat
[ -f fake.log ] && cat fake.log
[ -f fake.err ] && cat fake.err >&2
[ -f fake.sleep ] && exec sleep "$(cat fake.sleep)"
exit "$(cat fake.status 2>/dev/null || echo 0)"
