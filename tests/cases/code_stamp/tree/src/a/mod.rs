pub mod helper;
pub mod root;
pub mod sibling;
pub mod up;
