"""Cell characteriser for the Liberty views"""


class CharacteriseError(RuntimeError):
    pass
