"""Folders that the commands read and write"""

import os
from pathlib import Path


class FolderError(RuntimeError):
    """A folder that a command reads is missing, or one that it writes cannot take files."""


def input_folder(path):
    """The folder path, which must already exist."""
    path = Path(path)
    if not path.exists():
        raise FolderError(f"folder {path} not found")
    if not path.is_dir():
        raise FolderError(f"{path} is a file, not a folder")
    return path


def output_folder(path):
    """The folder path, in which this process may write files or else make it.

    Nothing is made here, so that a command that stops later for another reason leaves
    no empty folder behind. The command makes the folder when it writes.
    """
    path = Path(path)

    # Find the folder or its nearest parent on disk
    existing = path
    while not existing.exists():
        existing = existing.parent

    # Check that it is a folder with write and search permission
    if not existing.is_dir():
        if existing == path:
            raise FolderError(f"{path} is a file, not a folder")
        raise FolderError(f"cannot make folder {path}: {existing} is a file")
    if not os.access(existing, os.W_OK | os.X_OK):
        if existing == path:
            raise FolderError(f"folder {path} is not writable")
        raise FolderError(f"cannot make folder {path}: folder {existing} is not writable")
    return path
