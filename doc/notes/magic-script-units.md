# Magic script units and placement

The first cuts of layout/tolrow_row.tcl drew clean cells that did not match their schematics, and a row with about 300 DRC errors.

## Cause

- Rectangles were set with `box values` in Magic's 5 nm internal units. Magic then saved the cells without the `magscale 1 2` line, so any later session read every coordinate as 10 nm. signoff extracted each device at twice its width and length (M13 as 6/0.3).
- The bitcell carried a FIXED_BBOX property for placement. Its value is read in a different unit once the grid is rescaled, so the mirrored bitcells landed half a cell off and overlapped their neighbours.
- `load` of a cell that already exists in build/layout reads the old file, and the script painted over the previous run.

## Fix

Boxes are given in um (`box 1.0um ...`), which makes Magic write `magscale 1 2`. Cells are placed by their lower left corner without FIXED_BBOX. The bitcell's bounding box is its nwell, 0.305 um outside both vertical edges, so a mirrored copy has the same corner. The script deletes the old .mag, .gds and .ext files in build/layout before it draws.
