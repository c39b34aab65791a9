"""kontrip: sizing, netlists and views of a current-mode threshold sensor."""
