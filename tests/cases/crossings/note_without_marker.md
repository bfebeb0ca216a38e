# Crossings

A note with no table.
