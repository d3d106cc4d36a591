Vias on the transistor strips
=============================

The kit's nfet generator leaves each source and drain as a metal1 strip 0.23 um wide. The first
rows put a 0.26 um via1 straight on the strips, and Magic flagged every via for too little metal1
overlap in one direction (via.5a), because the strip is narrower than the via. Each via now sits on
its own metal1 pad 0.26 um wide that reaches 0.05 um above and below it.

The generator also draws a guard ring around every device unless it is given guard 0. Units that
share one ring in a matched row are generated with guard 0.
