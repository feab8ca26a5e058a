* case of a signoff sample deck
.option seed=2
