candidate wide {{XMN1 w=8.0u}}
set width 8.0u
