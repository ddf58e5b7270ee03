from kavit.layout import unit_source

CELLS = {unit_source.NAME: unit_source}
