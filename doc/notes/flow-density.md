# flow: density rules of the KLayout deck

The first routed run had no routing or antenna violations, but the flow's KLayout DRC of the final
GDS (`make drc`, the platform's minimal deck) reported 14 density errors over the whole die. Activ
covered 23.3 % of the die against at least 35 %, Metal2 to Metal5 between 0.7 and 6.3 % against
35 %, and TopMetal1 and TopMetal2 about 11 % against 25 %. These coverages, here and below, are the
merged area of each layer and its filler over the die's, measured on the final GDS with klayout.db.

Metal fill (`USE_FILL = 1`) clears most of the metal rules. Activ cannot be filled by the flow,
because its fill step only knows the routing layers, so Activ must come from the cells. Decap cells
in the empty sites (the platform's default filler list) raised it to 32.2 %, still short, because
the stock grid's core ring kept the core to 78 % of the die. The grid in `flow/pdn.tcl` is the
platform's without the ring, with its TopMetal stripes extended to the die's edge for the top level
to connect to, and the core margin is 2 um. Activ then reached 39.6 %.

That left Metal2 and Metal3 at 18.4 and 20.4 %, because the platform's 2 um fill shapes at 1 um
spacing rarely fit between routes. Spacing them at 0.6 um with 1 um shapes allowed gave 31.5 and
34.6 %, and spacing them at the filler rules' 0.42 um gave 36.4 and 41.0 % (`flow/fill.json`). The
deck then reports no error. The platform's maximal deck, run by hand on the same GDS outside the
bench, found none either, its filler width and spacing rules included.

| Run | Activ | Metal2 | Metal3 | Deck errors |
|---|---|---|---|---|
| stock grid, no fill, no decaps | 23.3 % | 6.3 % | 5.3 % | 14 |
| stock grid, metal fill, decaps | 32.2 % | 15.5 % | 17.0 % | 7 |
| no ring, metal fill, decaps | 39.6 % | 18.4 % | 20.4 % | 4 |
| same, Metal2 and Metal3 fill at 0.6 um | 39.6 % | 31.5 % | 34.6 % | 2 |
| same, at 0.42 um | 39.6 % | 36.4 % | 41.0 % | 0 |
