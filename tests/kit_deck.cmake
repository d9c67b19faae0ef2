add_test(NAME kit_deck COMMAND python3 ${CMAKE_SOURCE_DIR}/tests/test_kit_deck.py)
