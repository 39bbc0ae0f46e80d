# make sine-typ refused by signoff

On a fresh checkout `make sine-typ` stopped at once with "build/sine/tt holds files that signoff did not write". The rule wrote its CPU time (`/usr/bin/time -o`) and the figures into the run folder that it then gave to signoff as `--out`, and time opens its output file before the command starts.

Both files now sit beside the run folder, as build/sine/CORNER.time.txt and build/sine/CORNER.figures.txt.
