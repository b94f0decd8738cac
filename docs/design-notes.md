# Design notes

Each design failure met while building cicldoripple: what failed, its cause, its fix. Figures name
the run that made them (a `signoff sim` bench at a corner) and say whether they come from the
schematic, the extracted layout or the model.

