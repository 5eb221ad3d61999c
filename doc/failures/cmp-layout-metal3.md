# Metal3 notches and slivers in the drawn core

## What was seen
The first clean LVS of the drawn core failed DRC with 42 KLayout and 156 Magic violations of metal3 spacing (m3.2, met3.2), and 16 of the minimum metal3 area (m3.6).

## Cause
The metal3 pads of the via2 and via3 cuts were 5 nm taller than the 0.30 µm tracks on one side and 5 nm shorter on the other, so two pads a short way apart on one track left a notch narrower than 0.30 µm. A net whose only pin sits under its own trunk got a track of zero length, which left a 0.42 µm × 0.33 µm pad below the 0.24 µm² minimum.

## Fix
Tracks are 0.33 µm wide, exactly as tall as every via pad, and a short track is stretched to 0.8 µm. The separation of two nets on one track is checked on the drawn extent of each, stretch included.

## Run
`make layout`, then `signoff run signoff/cmp.toml --only drc,lvs`: zero violations in both decks.
