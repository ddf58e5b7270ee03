from kavit.layout import amux, cascode_mirror, clock_buffer, dac, dac_core, decap, driver_strip, load, subdac, switch_driver, switch_pair, unit_array, unit_source

CELLS = {unit_source.NAME: unit_source, **switch_pair.CELLS, switch_driver.NAME: switch_driver,
         driver_strip.NAME: driver_strip, unit_array.NAME: unit_array,
         cascode_mirror.NAME: cascode_mirror, decap.NAME: decap, subdac.NAME: subdac,
         dac_core.NAME: dac_core, amux.NAME: amux, load.NAME: load,
         clock_buffer.NAME: clock_buffer, dac.NAME: dac}
