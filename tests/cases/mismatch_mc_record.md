# Mismatch over 3 samples

Simulated as extracted: the sampler array; every other block from its schematic, which the status column calls schematic.

Offset before CDS, offset after CDS and gain spread of each sample:

```
tt_sample_1 offset_after_cds_mv = 2.8218 offset_before_cds_mv = 41.3601 gain_spread_pct = 1.41761 
tt_sample_10 offset_after_cds_mv = 2.39139 offset_before_cds_mv = 37.7424 gain_spread_pct = 1.3679 
tt_sample_2 offset_after_cds_mv = 3.05514 offset_before_cds_mv = 56.9805 gain_spread_pct = 1.92868 
```
