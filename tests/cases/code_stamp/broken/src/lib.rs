pub mod no_child;
pub mod no_include;
pub mod unresolved;
