"""Hand analysis of the 5TA cell and its 6T peer on fitted device models."""
