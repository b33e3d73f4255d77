# Liberty

The Liberty files of the three corners are written by the characteriser, which is not built yet (`rhd:liberty` in `signoff/pending`).
