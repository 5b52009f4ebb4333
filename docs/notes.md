# Design notes

Each entry is a design failure met while building the channel, with its cause and the fix taken.
Figures name the run that made them; all are schematic unless said.

