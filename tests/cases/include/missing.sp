Deck with a missing include

.include cells/nowhere.spice
