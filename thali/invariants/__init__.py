import os

from thali import pdk


class InvariantError(RuntimeError):
    """The build could not be inspected fully, so no figure may be printed."""


def kit_file(*parts):
    try:
        root = pdk.kit_root()
    except RuntimeError as error:
        raise InvariantError(str(error))
    return os.path.join(root, "libs.tech", "klayout", "tech", *parts)
