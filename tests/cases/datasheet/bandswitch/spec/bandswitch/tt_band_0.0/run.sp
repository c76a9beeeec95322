* the deck (made up for the test)
