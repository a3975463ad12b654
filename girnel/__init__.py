"""Girnel's own measurements and the channel bench's simulation driver."""
