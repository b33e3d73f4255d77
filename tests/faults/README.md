# Planted faults

Each patch here is a deliberate test bug that signoff plants in a copy of the project. None is built yet; both faults of the plan are rows of `signoff/pending`.
