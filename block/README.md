# Block

The block `rhd_block`, its flow configuration and the platform overrides are not built yet. The routed check waits for them (`rhd:routed` in `signoff/pending`).
