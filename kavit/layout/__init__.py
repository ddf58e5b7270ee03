from kavit.layout import switch_driver, unit_source

CELLS = {unit_source.NAME: unit_source, switch_driver.NAME: switch_driver}
